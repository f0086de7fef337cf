sukdecade bias: the three 10 uA sinks over their output range

* ---- include ----
* (models, .temp, param vdd and the cell bias are supplied by signoff)

* ---- options ----
.options savecurrents=0 reltol=1e-4

* ---- parameters ----
.param vload=0.8

* ---- force ----
VDD vdd 0 {vdd}
VSS vss 0 0
Iref vdd ibias 10u
* PMOS-diode-like loads: each output pin held at vdd - vload, 0.5 to 1.1 V,
* the range of the blocks' diodes (itest's reference: vdd - 0.72..1.01 V
* over the corners, the itest bench's ib_v, which runs itest on this sink)
VOTA vdd ib_ota {vload}
VIT vdd ib_it {vload}
VCLK vdd ib_clk {vload}

* ---- DUT ----
XDUT ibias ib_ota ib_it ib_clk vdd vss bias

* ---- control ----
.control
set num_threads=1
let errmax = 0
let iota = 0
let iit = 0
let iclk = 0
let k = 0
let iota8 = 0
let iit8 = 0
let iclk8 = 0
foreach vl 0.5 0.8 1.1
  alterparam vload = $vl
  reset
  op
  let iota = i(vota)*1e6
  let iit = i(vit)*1e6
  let iclk = i(vclk)*1e6
  echo "vload $vl V: ota $&iota uA, itest $&iit uA, clkgen $&iclk uA"
  let e1 = abs(iota - 10)*10
  let e2 = abs(iit - 10)*10
  let e3 = abs(iclk - 10)*10
  if e1 > errmax
    let errmax = e1
  end
  if e2 > errmax
    let errmax = e2
  end
  if e3 > errmax
    let errmax = e3
  end
  if k = 1
    let iota8 = iota
    let iit8 = iit
    let iclk8 = iclk
  end
  let k = k + 1
end
let vib = v(ibias)
let vnrb = v(xdut.nrb)
echo "ibias pin at $&vib V, bottom drain $&vnrb V"
echo "i_ota_ua = $&iota8"
echo "i_it_ua = $&iit8"
echo "i_clk_ua = $&iclk8"
echo "err_pct = $&errmax"
.endc
.end
