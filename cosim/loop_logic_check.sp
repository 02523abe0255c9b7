* loop_logic through d_cosim: p, band and trim at the kit buffers' outputs
.include $ROOT/cosim/loop_logic.sp
.param fref=50e6 tedge=100p

Vdd vdd 0 {vdd}

* ck_div through 50 ohm with 100 ps edges, reset released after two cycles
Vck ck_src 0 pulse(0 {vdd} 5n {tedge} {tedge} {0.5/fref-tedge} {1/fref})
Rck ck_src ck_div 50
Vrst rst_n 0 pwl(0 0 30n 0 30.1n {vdd})

* frac = 2^23, so the MASH repeats 0 2 -1 1 and p repeats 4 6 3 5. Trim 19 reads
* differently LSB first, so a reversed trim bus shows; band 6 (0110) reads the same
* both ways and checks only the band's weights.
xlogic vdd 0 ck_div rst_n band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 p3 p2 p1 p0 loop_logic
+ band=6 trim=19 ratio=20 frac=8388608

* MMD select inputs
Cp3 p3 0 2f
Cp2 p2 0 2f
Cp1 p1 0 2f
Cp0 p0 0 2f

.control
set num_threads=1
tran 20p 1.03u 0 20p

let pcode = (8*v(p3) + 4*v(p2) + 2*v(p1) + v(p0))/vdd
let bcode = (8*v(band3) + 4*v(band2) + 2*v(band1) + v(band0))/vdd
let tcode = (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0))/vdd
meas tran band_code find bcode at=1u
meas tran trim_code find tcode at=1u
meas tran p_reset find pcode at=24n

* sample p 1 ns before every rising edge after reset; the first edge loads 4
compose pattern values 4 6 3 5
let mismatch = 0
let k = 0
while k < 48
  let t = 64n + k*20n
  let pk = -1
  meas tran pk find pcode at=$&t
  if k = 0
    let want = 4
  else
    let want = pattern[k - 1 - 4*floor((k - 1)/4)]
  end
  if abs(pk - want) > 0.1
    let mismatch = mismatch + 1
  end
  let k = k + 1
end
echo "p_mismatch = $&mismatch"
echo "p_cycles = $&k"
.endc
.end
