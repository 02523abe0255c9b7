# Test fit table, written by hand: a plausible core, pump and filter at one made-up corner
[typical]
band_codes = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15]
band_hz = [0.78e9, 0.81e9, 0.84e9, 0.87e9, 0.90e9, 0.93e9, 0.96e9, 0.99e9, 1.03e9, 1.07e9, 1.11e9, 1.15e9, 1.19e9, 1.24e9, 1.29e9, 1.34e9]
trim_band = 7
trim_codes = [0, 8, 16, 24, 31]
trim_hz = [0.70e9, 0.84e9, 0.99e9, 1.14e9, 1.28e9]
kvco_band = 7
kvco_trim = 16
vctrl_v = [0.45, 0.85, 1.25]
vctrl_hz = [0.94e9, 0.99e9, 1.04e9]
icp_up_a = 50e-6
icp_dn_a = 50e-6
r_ohm = 22.6e3
c1_f = 26e-12
c2_f = 2.0e-12
vgm_tau_s = 16e-6
fast_tau_s = 40e-9
fast_injection_codes = 0.12
bias_start_s = 1.2e-6
pfd_reset_s = 400e-12
phase_err_delay_s = 4.5e-10
phase_err_margin_s = 2.0e-10
vhold_v = 0.72
vgm_zero_code = -288.0
