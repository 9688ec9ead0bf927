clibias wake_cells: whole circuit woken from power-down, sequencer as the kit's transistor-level cells
.include $ROOT/ip/clibias_core.spice
.include $ROOT/ip/clibias.spice
.include $ROOT/benches/lib/laser.spice
.include $ROOT/benches/lib/top_drive.spice
.param code = 24 vlr = 60 vknee = 1.3 tpd = 200n
.param clk_cycles = 1e9
.options reltol = 1e-4 method = gear rshunt = 1e12
.csparam tpd_s = {tpd}

V1 vdd1 0 {vdd}
V2 vdd2 0 {vdd2}
VL vddl 0 {vddl}
Vil vdd2 an 0
Xlaser an cath laser vknee = {vknee}
Xdut vdd1 vdd2 vddl 0 cath clk rst_n pd code0 code1 code2 code3 code4
+ vlr0 vlr1 vlr2 vlr3 vlr4 vlr5 ready clibias

.include $ROOT/benches/lib/wake_measure.spice

* vddl current once ready, the sequencer's cells and the level shifters' inputs
.control
meas tran iddl avg i(VL) from = 4.7u to = 5u
let iddl_ua = -1e6 * iddl
echo "iddl_ua = $&iddl_ua"
.endc
.end
