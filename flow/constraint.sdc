# sukdecade: constraints of ctrl (rtl/ctrl.sv) for the OpenROAD flow
# (flow/config.mk). Times in ns, loads in pF (the sky130hd views' units).
#
# lclk, from clkgen, is the logic's only clock: clk (250 kHz, 4 us) delayed,
# rising 50 ns or more after clk rises (row clk_lclk; clkgen's bench measured
# 87 to 99 ns, so at most 100 ns here) and falling just after p1e falls,
# itself just after clk falls. Every input and output below is timed from an
# lclk rising edge at the lclk pin:
#   t_l = 50 .. 100 ns   clk rising to lclk rising
#   cmp, cmpf, ovr       change when the comparators resolve, 0 to 10 ns after
#                        clk rises (rows cmp_resolve, cmpn_resolve: <= 10 ns;
#                        cmpf is a third instance of cmp)
#   sel, selh, dsel,     due 50 ns after lclk: the architecture's budget
#   toin, topin          between lclk and p1e (clk + 50 ns, clk + 100 ns)
#   code, half           due before DONE can rise: lclk falls at the earliest
#                        2000 - t_l = 1900 ns after lclk rises
#   done                 done_q & ~clk & ~lclk: falls with clk rising, which
#                        the host takes as its sampling edge; 20 ns allowed
create_clock -name lclk -period 4000 [get_ports lclk]
set_clock_uncertainty 0.1 [get_clocks lclk]

# clkgen and the comparators' latches drive like a small inverter; the
# gates of the bank's and the test source's drivers and their wiring load
# sel, selh, dsel, toin and topin with about 10 fF, the host chip's logic
# code, half and done with about 50 fF (estimates)
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [get_ports {sel[*] selh[*] dsel[*] toin topin}]
set_load 0.05 [get_ports {code[*] half done}]

# cmp, cmpf and ovr: the comparators' decision for the next lclk edge
# arrives 4000 - t_l + (0 .. 10) ns after an lclk edge: 3900 .. 3960 ns
set_input_delay -clock lclk -max 3960 [get_ports {cmp cmpf ovr}]
set_input_delay -clock lclk -min 3900 [get_ports {cmp cmpf ovr}]

# clk (a data input here: it gates done) rises 4000 - t_l = 3900 .. 3950 ns
# and falls 2000 - t_l = 1900 .. 1950 ns after an lclk edge
set_input_delay -clock lclk -rise -max 3950 [get_ports clk]
set_input_delay -clock lclk -rise -min 3900 [get_ports clk]
set_input_delay -clock lclk -fall -max 1950 [get_ports clk]
set_input_delay -clock lclk -fall -min 1900 [get_ports clk]

# en, tm, frc and frc3 are asynchronous to lclk (the host's pins): en clears
# at once and is released through two flops, tm, frc and frc3 pass two-flop
# synchronisers. Their paths keep a bound of 10 ns from the pin, short beside
# the 4 us that the first stage has to resolve; they have no hold relation
# to lclk.
set async_in [get_ports {en tm[*] frc[*] frc3}]
set_input_delay -clock lclk 0 $async_in
# asynchronous pins: bounded, not clocked
set_max_delay 10 -ignore_clock_latency -from $async_in
# asynchronous pins: no hold relation to lclk
set_false_path -hold -from $async_in

# sel, selh, dsel, toin, topin: settled 50 ns after lclk rises
set_output_delay -clock lclk -max 3950 [get_ports {sel[*] selh[*] dsel[*] toin topin}]
set_output_delay -clock lclk -min 0 [get_ports {sel[*] selh[*] dsel[*] toin topin}]
# code, half: settled 1900 ns after lclk rises
set_output_delay -clock lclk -max 2100 [get_ports {code[*] half}]
set_output_delay -clock lclk -min 0 [get_ports {code[*] half}]
# done: falls within 20 ns of clk rising (3950 ns at the latest), so due at
# 3970 ns
set_output_delay -clock lclk -max 30 [get_ports done]
set_output_delay -clock lclk -min 0 [get_ports done]
