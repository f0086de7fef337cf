* scamp_ped: the amplifier alone, two cycles on ideal phases - pedestal and gain at 25 mV
* The short bench of scamp's own sign-off configuration (signoff/scamp.toml),
* which judges the drawn cell (DRC, LVS, extraction) with one row on it: the
* pedestal (FC-3), which layout coupling onto x would move first. Phases as in
* benches/scamp.sp (period 4 us, clk high = phase 1; p1e rises at t0+100 ns,
* p2 falls at t0+250 ns, p1 rises at t0+260 ns; at t0+2 us p1e falls, p1 5 ns
* later, p2 10 ns after p1; edges 2 ns):
*   cycle 0  t0 = -0.1 us  V_IN = 0       warm-up (starts in reset)
*   cycle 1  t0 =  3.9 us  V_IN = 0       -> v0  at 7.9 us (ped_mv = v0 - VRST)
*   cycle 2  t0 =  7.9 us  V_IN = 25 mV   -> v25 at 11.9 us (gain)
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
Vu1e u1e 0 PWL(0n 1  1900n 1  1902n 0  4000n 0  4002n 1  5900n 1  5902n 0  8000n 0  8002n 1  9900n 1  9902n 0)
Vu1 u1 0 PWL(0n 0  160n 0  162n 1  1905n 1  1907n 0  4160n 0  4162n 1  5905n 1  5907n 0  8160n 0  8162n 1  9905n 1  9907n 0)
Vu2 u2 0 PWL(0n 1  150n 1  152n 0  1915n 0  1917n 1  4150n 1  4152n 0  5915n 0  5917n 1  8150n 1  8152n 0  9915n 0  9917n 1)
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
