* sscg loop on behavioural oscillator, divider, PFD and pump, kit filter

* Planned loop numbers. The oscillator is a phase integrator in cycles,
* so the divider output is exact and only the loop dynamics are shown.
.param fref=50e6 ratio=20 kvco=120e6 fnom=1.0e9 vnom=0.85 icp=50e-6
.param shift=1n tedge=100p

Vdd vdd 0 {vdd}

* reference through 50 ohm with 100 ps edges, late by one shift
Vref ref_src 0 pulse(0 {vdd} {shift} {tedge} {tedge} {0.5/fref-tedge} {1/fref})
Rref ref_src ref 50
Cref ref 0 5f

* oscillator phase in cycles: d(phase)/dt = fnom + kvco (vctrl - vnom)
Bosc 0 phase I = {fnom} + {kvco}*(v(vctrl)-{vnom})
Cphase phase 0 1
.ic v(phase)=0 v(vctrl)={vnom}

* divider output, high for the first half of every RATIO cycles
Bdiv div_src 0 V = (v(phase)/{ratio} - floor(v(phase)/{ratio})) < 0.5 ? {vdd} : 0
Rdiv div_src div 50
Cdiv div 0 5f

* tri-state PFD with a 250 ps reset path
Abridge_in [ref div] [dref ddiv] to_logic
Aone one high
Azero zero low
Aup one dref zero reset up upb pfd_flop
Adn one ddiv zero reset dn dnb pfd_flop
Areset [up dn] reset reset_and
Abridge_out [up dn] [up_a dn_a] to_analog
.model to_logic adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.model high d_pullup(load=0)
.model low d_pulldown(load=0)
.model pfd_flop d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=20p fall_delay=20p)
.model reset_and d_and(rise_delay=250p fall_delay=50p input_load=0)

* pump: 50 uA either way
Bpump 0 vctrl I = {icp}*(v(up_a)-v(dn_a))/{vdd}

* loop filter, the kit's resistor and capacitors
xlpf vctrl 0 lpf

.control
set num_threads=1
tran 10p 4u 0 20p
* residual phase error over the last ten divider cycles, each divider edge
* paired with the nearest reference edge
let worst = 0
let k = 189
while k < 199
  meas tran tdiv when v(div)=0.9 rise=$&k
  let err = 1
  let j = k - 1
  while j < k + 2
    meas tran tref when v(ref)=0.9 rise=$&j
    if abs(tdiv - tref) < err
      let err = abs(tdiv - tref)
    end
    let j = j + 1
  end
  if err > worst
    let worst = err
  end
  let k = k + 1
end
let lock_ps = worst * 1e12
echo "lock_phase_ps = $&lock_ps"
meas tran vctrl_end avg v(vctrl) from=3.8u to=4u
echo "vctrl_v = $&vctrl_end"
.endc
.end
