* scamp_ped: the amplifier alone, two cycles on clkgen's phases - pedestal and gain at 25 mV
* The short bench of scamp's own sign-off configuration (signoff/scamp.toml),
* which judges the drawn cell (DRC, LVS, extraction) with one row on it: the
* pedestal (FC-3), which layout coupling onto x would move first.
* Phases: this configuration holds scamp alone, so clkgen cannot drive it;
* the phases are a PWL of clkgen's edges as it drives the extracted scamp and
* both comparators (tt; a scratch copy of the model bench's phases deck,
* signoff sim on 04d790c with the dummy at 0.42 um), each edge at its 50%
* time after clk rising (t0), a linear ramp as long as its 10-90% time / 0.8:
*   p1e rises t0+149.09 ns (114 ps); p2 falls t0+397.72 ns (53 ps); p1 rises
*   t0+428.47 ns (92 ps); clk falls at t0+2 us: p1e falls 3.98 ns later
*   (65 ps), p1 16.41 ns later (57 ps), p2 37.08 ns later (71 ps).
* The reason: S3's charge split, so the pedestal, follows p1e's fall time
* (scratch, tt, extracted: -4.09 mV at 80 ps, -2.49 at 1 ns, -0.75 at 2 ns
* with the dummy at 0.54 um); the 2 ns edges this bench had before read
* +3.3 mV that the chip does not have. At the other corners clkgen's p1e
* falls in 59 to 89 ps and its other edges move by at most 48 ns (p1's
* rise at ss_hot), both negligible to the pedestal (a 2 ns edge is not).
*   cycle 0  t0 = -0.1 us  V_IN = 0       warm-up (starts in reset)
*   cycle 1  t0 =  3.9 us  V_IN = 0       -> v0  at 7.9 us (ped_mv = v0 - VRST)
*   cycle 2  t0 =  7.9 us  V_IN = 25 mV   -> v25 at 11.9 us (gain)
* VOUT is read at the next clk rising edge, the end of the 2 us phase.
* Load: the ADC's 1 pF and 0.3 pF standing for the two comparators' inputs
* (this configuration holds scamp alone; benches/scamp.sp instances them).

*---- include ----
* models, .temp, the vdd parameter and the scamp cell (schematic or
* extracted) come from signoff

*---- options ----
.options method=gear vntol=1e-7 abstol=1e-13 reltol=1e-4

*---- parameters ----
.param vrst = 0.2

*---- force ----
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst vrst 0 {vrst}
Iib ib 0 10u
Ep1e p1e 0 u1e 0 {vdd}
Ep1 p1 0 u1 0 {vdd}
Ep2 p2 0 u2 0 {vdd}
Vu1e u1e 0 PWL(0n 1  1903.94n 1  1904.02n 0  4049.02n 0  4049.16n 1  5903.94n 1
+ 5904.02n 0  8049.02n 0  8049.16n 1  9903.94n 1  9904.02n 0)
Vu1 u1 0 PWL(0n 0  328.41n 0  328.53n 1  1916.38n 1  1916.45n 0  4328.41n 0
+ 4328.53n 1  5916.38n 1  5916.45n 0  8328.41n 0  8328.53n 1  9916.38n 1  9916.45n 0)
Vu2 u2 0 PWL(0n 1  297.69n 1  297.76n 0  1937.04n 0  1937.13n 1  4297.69n 1
+ 4297.76n 0  5937.04n 0  5937.13n 1  8297.69n 1  8297.76n 0  9937.04n 0  9937.13n 1)
Vin iin 0 PWL(0n 0  6900n 0  6901n 0.025)

*---- DUT ----
Xdut iin vout vrst p1 p1e p2 ib vdd vss scamp
Cload vout 0 1.3p

*---- measures ----
* in .control: VOUT at 7.9 us and 11.9 us on a 1 ns grid (meas would print
* extra "name = value" lines)

*---- probe ----
.save v(vout) v(vrst)

*---- control ----
.control
set num_threads=1
tran 1n 12u 0 5n
linearize v(vout) v(vrst)
let vo = v(vout)
let vrv = v(vrst)
if length(vo) < 11901
  echo "scamp_ped: the transient did not reach 12 us"
else
  let v0 = vo[7900]
  let v25 = vo[11900]
  let vr = vrv[7900]
  let ped = 1000 * (v0 - vr)
  let g25 = (v25 - v0) / 25m
  echo "ped_mv = $&ped"
  echo "gain = $&g25"
end
.endc
.end
