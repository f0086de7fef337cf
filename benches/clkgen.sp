sukdecade clkgen: edge spacings of the phases, and the block's own power

* Figures (t0 = clk rising, tf = clk falling; cycle 3 of 3.5 is measured):
*   strb_rise_ns          t0 to strb rising              few ns
*   strb_w_ns             strb high time                 >= 10 (twice the comparators' 5 ns)
*   strb_before_p1e_ns    strb falling to p1e rising     > 0
*   lclk_ns               t0 to lclk rising              >= 50 (aim 70..120)
*   lclk_fall_after_clk_ns tf to lclk falling            >= 0, < 2000
*   lclk_fall_after_p1e_fall_ns p1e falling to lclk falling > 0 (DONE, which
*                         rises at lclk falling, never overlaps p1e: DR-3)
*   p1e_ns                t0 to p1e rising               >= 100 (aim 120..200)
*   p2_after_p1e_ns       p1e rising to p2 falling       >= 150
*   p1_after_p2_ns        p2 falling to p1 rising        >= 10
*   p1_rise_ns            t0 to p1 rising                <= 700
*   p1e_fall_ns           tf to p1e falling              <= 10
*   p1_after_p1e_fall_ns  p1e falling to p1 falling      >= 5
*   p2_after_p1_fall_ns   p1 falling to p2 rising        >= 10
*   p2_rise_ns            tf to p2 rising                <= 60
*   overlap_ok            1 when p1 and p2 are never both above vdd/10 (whole run)
*   edges_ok              1 when every line above holds
*   p_uw                  clkgen's own supply power, the 10 uA reference excluded

* ---- include ----
* (models, .temp, param vdd and the cell clkgen are supplied by signoff)

* ---- options ----
.options savecurrents=0 reltol=1e-4

* ---- parameters ----
.param tper=4u

* ---- force ----
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 pulse(0 {vdd} 1u 1n 1n {tper/2-1n} {tper})
* the bias block's mirror: 10 uA out of ib
Iib ib 0 10u

* ---- DUT ----
XDUT clk ib p1 p1e p2 strb lclk vdd vss clkgen
* loads: comparator strobes, logic input, switch gates (scamp)
CSTRB strb 0 20f
CLCLK lclk 0 10f
CP1 p1 0 50f
CP1E p1e 0 50f
CP2 p2 0 50f

* ---- control ----
.control
set num_threads=1
save vdd clk strb lclk p1 p1e p2 i(vdd)
tran 1n 14u 0 2n
let tim = time
let half = v(vdd)[0]/2
let t0 = 9e-6
let tf = 11e-6
* first crossing of vdd/2 in a window: vecmin over the window's samples
let c = (tim ge t0 - 10e-9) * (tim le t0 + 1e-6) * (v(clk) gt half)
let tcr = vecmin(tim*c + (1-c))
let c = (tim ge tf - 10e-9) * (tim le tf + 1e-6) * (v(clk) lt half)
let tcf = vecmin(tim*c + (1-c))
let c = (tim ge t0 - 10e-9) * (tim le t0 + 1e-6) * (v(strb) gt half)
let tsr = vecmin(tim*c + (1-c))
let c = (tim ge tsr) * (tim le t0 + 1e-6) * (v(strb) lt half)
let tsf = vecmin(tim*c + (1-c))
let c = (tim ge t0) * (tim le tf) * (v(lclk) gt half)
let tlr = vecmin(tim*c + (1-c))
let c = (tim ge tf - 10e-9) * (tim le t0 + 4e-6) * (v(lclk) lt half)
let tlf = vecmin(tim*c + (1-c))
let c = (tim ge t0) * (tim le tf) * (v(p1e) gt half)
let ter = vecmin(tim*c + (1-c))
let c = (tim ge tf - 10e-9) * (tim le tf + 1e-6) * (v(p1e) lt half)
let tef = vecmin(tim*c + (1-c))
let c = (tim ge t0) * (tim le tf) * (v(p2) lt half)
let t2f = vecmin(tim*c + (1-c))
let c = (tim ge tf - 10e-9) * (tim le tf + 1e-6) * (v(p2) gt half)
let t2r = vecmin(tim*c + (1-c))
let c = (tim ge t0) * (tim le tf) * (v(p1) gt half)
let t1r = vecmin(tim*c + (1-c))
let c = (tim ge tf - 10e-9) * (tim le tf + 1e-6) * (v(p1) lt half)
let t1f = vecmin(tim*c + (1-c))

let strb_rise = (tsr - tcr)*1e9
let strb_w = (tsf - tsr)*1e9
let strb_before_p1e = (ter - tsf)*1e9
let lclk_d = (tlr - tcr)*1e9
let lclk_fall = (tlf - tcf)*1e9
let p1e_d = (ter - tcr)*1e9
let p2_after_p1e = (t2f - ter)*1e9
let p1_after_p2 = (t1r - t2f)*1e9
let p1_rise = (t1r - tcr)*1e9
let p1e_fall = (tef - tcf)*1e9
let p1_after_p1e_fall = (t1f - tef)*1e9
let p2_after_p1_fall = (t2r - t1f)*1e9
let p2_rise = (t2r - tcf)*1e9
let lclk_after_p1e_fall = (tlf - tef)*1e9

* p1 and p2 both high anywhere after the first cycle
let w = tim ge 2e-6
let both = w * (v(p1) + v(p2) - abs(v(p1) - v(p2)))/2
let overlap_ok = 0
if vecmax(both) < v(vdd)[0]/10
  let overlap_ok = 1
end

let edges_ok = 0
if strb_w >= 10 and strb_before_p1e > 0 and lclk_d >= 50 and lclk_after_p1e_fall > 0 and lclk_fall < 2000
  if p1e_d >= 100 and p2_after_p1e >= 150 and p1_after_p2 >= 10 and p1_rise <= 700
    if p1e_fall <= 10 and p1_after_p1e_fall >= 5 and p2_after_p1_fall >= 10 and p2_rise <= 60
      if overlap_ok = 1
        let edges_ok = 1
      end
    end
  end
end

* own power over one clock period (t0 - 0.5 us .. t0 + 3.5 us), reference excluded
let wp = (tim ge t0 - 0.5e-6) * (tim le t0 + 3.5e-6)
let q = integ(-i(vdd)*wp)
let p_uw = (q[length(q)-1]/4e-6 - 10e-6)*v(vdd)[0]*1e6

echo "strb_rise_ns = $&strb_rise"
echo "strb_w_ns = $&strb_w"
echo "strb_before_p1e_ns = $&strb_before_p1e"
echo "lclk_ns = $&lclk_d"
echo "lclk_fall_after_clk_ns = $&lclk_fall"
echo "lclk_fall_after_p1e_fall_ns = $&lclk_after_p1e_fall"
echo "p1e_ns = $&p1e_d"
echo "p2_after_p1e_ns = $&p2_after_p1e"
echo "p1_after_p2_ns = $&p1_after_p2"
echo "p1_rise_ns = $&p1_rise"
echo "p1e_fall_ns = $&p1e_fall"
echo "p1_after_p1e_fall_ns = $&p1_after_p1e_fall"
echo "p2_after_p1_fall_ns = $&p2_after_p1_fall"
echo "p2_rise_ns = $&p2_rise"
echo "overlap_ok = $&overlap_ok"
echo "edges_ok = $&edges_ok"
echo "p_uw = $&p_uw"
.endc
.end
