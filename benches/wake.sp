clibias wake: whole circuit from power-down to its final laser current and Vz
.include $ROOT/ip/clibias_core.spice
.include $ROOT/benches/lib/clibias_cosim.spice
.include $ROOT/benches/lib/laser.spice
.include $ROOT/benches/lib/top_drive.spice
.param code = 4 vknee = 1.3 vlr = {floor((vknee - 1) / 5m + 0.5)} tpd = 200n
* The clock stops after 2.4 us, once ready has risen: through d_cosim it reaches no analog
* node, and its edges would otherwise set the time step for the rest of the run.
.param clk_cycles = 120
* The copies' stacks leave about a hundred inner nodes floating in power-down, where this bench
* starts, and the operating point fails without a 1 Tohm shunt on every node (a few nA in all).
.options reltol = 1e-4 method = gear rshunt = 1e12
.csparam tpd_s = {tpd}

V1 vdd1 0 {vdd}
V2 vdd2 0 {vdd2}
VL vddl 0 {vddl}
Vil vdd2 an 0
Xlaser an cath laser vknee = {vknee}
Xdut vdd1 vdd2 vddl 0 cath clk rst_n pd code0 code1 code2 code3 code4
+ vlr0 vlr1 vlr2 vlr3 vlr4 vlr5 ready clibias_cosim

.include $ROOT/benches/lib/wake_measure.spice
.end
