# sukdecade

An autoranging transimpedance front end on SKY130 (1.8 V devices) for a
power-management chip's load-current telemetry: a sense current of 20 nA to
2 mA, in five decade ranges of NMOS triode resistors, becomes 0.15 V to 1.35 V
for the host chip's ADC, with a one-hot range code and a done flag. A fixed
TIA loses the bottom decades or lets its input node climb at full load; here a
range search picks the resistor in at most five decisions, and the input node
stays under 50 mV.

```
        iin (sense current; bench: ideal source || 1 Mohm || 5 pF)
         |
  +------+-----------------------------+-------------------+
  | bank: R0..R4 = 12.5 ohm x 10^k     | itest: cascoded   |--- itest pin
  | nfet_01v8 in triode, L >= 2.5 um   | decade source,    |    (tester ammeter
  | on R0..R2; make-before-break       | 1 mA / 10^k,      |     near 0 V)
  | drivers, R0 on while en = 0        | NMOS steering, en |
  +------+-----------------------------+-------------------+
         | V_IN = I x R_k  (2.5 .. 25 mV in range)
  +------v------------------------------------+   cmp:  PMOS-input StrongARM, VOUT vs VTHR -> CMP
  | scamp: S1(p1) iin-Cs, S2(p2) Cs-vss,      |-->  cmpn: NMOS-input StrongARM, VOUT vs VOVR -> OVR
  |  S3(p1e) out-x (+ half-size dummy),       |        (both evaluate while strb is high)
  |  Cs = 24 Cu, Cf = Cu; Miller OTA, + at VRST|
  +------+------------------------------------+
         VOUT = VRST + 24 V_IN (valid in phase 2)
  clkgen: clk -> p1 p1e p2 strb lclk           ctrl.sv (lclk): search, overrange
  bias: ibias 10 uA -> OTA, itest, clkgen      restart, frame -> sel, code, done
```

## Results

The table is signoff's table of the specification (spec/table.md of the run),
copied in by `make results`; the run and commit are named above it. "On the
schematic": no block is drawn yet, so the rows that the specification judges on
the extracted core are judged on the schematic, and say so.

<!-- results:begin -->
(no whole run recorded yet)
<!-- results:end -->

## Use

    make            # one conversion at the typical corner (IIN=6.3u by default): code, VOUT, decisions
    make IIN=630n   # the same at another current; 20 nA to 2 mA, anything else is refused
    make test       # the logic's bench, then the whole sign-off (what .ci/run calls)

`make test` needs `signoff`, the sign-off command of this machine: the project's
sign-off is its run of signoff/sukdecade.toml, and its last line is the
verdict. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
item that failed is listed, with its reason and best figure, in
signoff/pending, which CI prints. Also needed: ngspice 45 with d_cosim and its
Icarus shim, Icarus Verilog, Verilator (lint), Python 3 and the SKY130 kit
under `$PDK_ROOT`.

## Views

| view | where | state |
|---|---|---|
| schematic, one block a file | spice/*.spice (top level spice/sukdecade.spice) | first cut |
| range-search logic | rtl/ctrl.sv (d_cosim wrapper rtl/ctrl_cosim.sv) | search, overrange restart, frame, DONE, CODE; forced range and test mode not built |
| benches | benches/*.sp (ngspice), benches/ctrl_tb.sv (Icarus) | |
| layout of the core (bank, scamp) | layout/ | not built |
| extracted netlist | from signoff's extraction of the layout | not built |
| real-number model | model/ | not built |

## Pins

| pin | dir | domain | meaning |
|---|---|---|---|
| iin | analog in | 0 to 50 mV | input node: sense current in, bank drains, S1 |
| itest | analog out | near 0 V | test current (test mode, not built yet) |
| vout | analog out | 0.15 to 1.35 V | VRST + 24 V_IN, valid in phase 2; load 1 pF |
| code0..code4 | out | vdd | one-hot final range of the last conversion, code0 = R0 (12.5 ohm); set at the start of cycle 8, before DONE rises, held a frame; zero until the first DONE after en |
| done | out | vdd | high in phase 2 of cycle 8 when the range is final; the host samples VOUT and CODE at its falling edge (clk rising) |
| clk | in | vdd | 250 kHz, 50%: phase 1 = clk high |
| en | in | vdd | 0: every flop cleared at once, R0 on, test source off, DONE low; release passes two flops |
| tm0, tm1 | in | vdd | test mode: present, not built yet (ignored) |
| frc0..frc2 | in | vdd | forced range: present, not built yet (ignored; search always automatic) |
| vrst, vthr, vovr | ref in | | 0.20 V reset level; 0.26 V threshold; 1.15 V overrange |
| ibias | ref in | | 10 uA into an NMOS diode |
| vdd, vss | supply | | 1.62 V to 1.98 V; one ground |

The host's rule for an overrange (second review, case 3): a result with CODE
above R0 and VOUT above VOVR (1.15 V) is an overrange caught too late for the
logic (a step during cycle 8's phase 1); the host discards it, and the next
frame restarts from R0. benches/loadstep.sp applies the rule.

One conversion is a frame of 8 cycles (32 us): cycle 1 selects R0, and the
decision at the start of each cycle steps to the next resistor while VOUT is
below VTHR, else freezes the range; OVR on a range above R0 returns to R0 and
restarts the frame. Timing, blocks and budgets: docs/review.md lists the design
review's findings and the run that shows each; docs/design-notes.md keeps each
design failure met, with its cause and fix.
