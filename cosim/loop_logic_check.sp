* loop_logic through d_cosim: p, band and trim at the kit buffers' outputs
.include $ROOT/cosim/loop_logic.sp
.param fref=50e6 tedge=100p

Vdd vdd 0 {vdd}

* ck_div and the reference through 50 ohm with 100 ps edges
Vck ck_src 0 pulse(0 {vdd} 5n {tedge} {tedge} {0.5/fref-tedge} {1/fref})
Rck ck_src ck_div 50
Vref ref_src 0 pulse(0 {vdd} 12n {tedge} {tedge} {0.5/fref-tedge} {1/fref})
Rref ref_src ref_clk 50

* Two cases, each from a reset released 15 ns before a ck_div edge. From 0 the
* fraction is 2^23, so the MASH repeats 0 2 -1 1 and p repeats 4 6 3 5. From 1.06 us it
* is 0x555555, whose bits alternate, so a reversed or shifted fraction bus shows, and so
* does a swap of neighbouring bits from bit 10 up (lower bits need up to 2^24 cycles).
* Trim 19 reads differently LSB first, so a reversed trim bus shows; band 6 (0110) reads
* the same both ways and checks only the band's weights.
Vrst rst_n 0 pwl(0 0 30n 0 30.1n {vdd} 1.06u {vdd} 1.0601u 0 1.09u 0 1.0901u {vdd})
xlogic vdd 0 ref_clk ck_div rst_n band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 p3 p2 p1 p0 loop_logic
+ band=6 trim=19 ratio=20 frac=8388608 frac2=5592405 frac2_at=1.06u

* MMD select inputs
Cp3 p3 0 2f
Cp2 p2 0 2f
Cp1 p1 0 2f
Cp0 p0 0 2f

.control
set num_threads=1

* The step may grow to 250 ps between edges, because every source and bridge edge is a
* breakpoint and the codes are read 1 ns before each clock edge. A 20 ps limit cost four
* times the CPU for the same codes.
tran 20p 2.07u 0 250p

* a run that stops early leaves the measures below on old values, so it gives no figure
let tend = time[length(time) - 1]
if tend < 2.07u - 1p
  echo "transient stopped at $&tend s"
  quit 1
end

let pcode = (8*v(p3) + 4*v(p2) + 2*v(p1) + v(p0))/vdd
let bcode = (8*v(band3) + 4*v(band2) + 2*v(band1) + v(band0))/vdd
let tcode = (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0))/vdd
meas tran band_code find bcode at=1u
meas tran trim_code find tcode at=1u
meas tran p_reset find pcode at=24n

* Sample p 1 ns before every rising edge from the reset's release. Two codes of reset
* come first, then the pipelined MASH's codes as model/mash.py gives them
* (divider_code at ratio 20); a unit test holds these lists to the model.
compose want_half values 4 4 4 4 4 4 4 6 3 5 4 6 3 5 4 6 3 5 4 6 3 5 4 6 3 5 4 6 3 5 4 6 3 5 4 6 3 5 4 6 3 5 4 6 3 5 4 6
compose want_third values 4 4 4 4 4 4 4 5 4 4 5 4 4 5 4 5 3 5 4 5 4 4 5 4 5 3 5 4 5 4 4 5 4 5 3 5 4 5 4 4 5 4 5 3 5 4 5 4
let mismatch = 0
let mismatch_third = 0
let k = 0
while k < 48
  let t = 64n + k*20n
  let pk = -1
  meas tran pk find pcode at=$&t
  if abs(pk - want_half[k]) > 0.1
    let mismatch = mismatch + 1
  end
  let t = 1124n + k*20n
  let pk = -1
  meas tran pk find pcode at=$&t
  if abs(pk - want_third[k]) > 0.1
    let mismatch_third = mismatch_third + 1
  end
  let k = k + 1
end
echo "p_mismatch = $&mismatch"
echo "p_cycles = $&k"
echo "p_third_mismatch = $&mismatch_third"
echo "p_third_cycles = $&k"
.endc
.end
