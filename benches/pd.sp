clibias pd: supply current in power-down with the laser attached
.include $ROOT/ip/clibias_core.spice
.include $ROOT/benches/lib/clibias_cosim.spice
.include $ROOT/benches/lib/laser.spice
.include $ROOT/benches/lib/top_drive.spice
.param code = 24 vlr = 60 vknee = 1.0 tpd = 1
.param clk_cycles = 1e9
* The copies' stacks leave about a hundred inner nodes floating in power-down, where this bench
* starts, and the operating point fails without a 1 Tohm shunt on every node (a few nA in all).
.options reltol = 1e-4 method = gear rshunt = 1e12

V1 vdd1 0 {vdd}
V2 vdd2 0 {vdd2}
VL vddl 0 PWL(0 {vddl} 2u {vddl} 2.2u 0)
Vil vdd2 an 0
Xlaser an cath laser vknee = {vknee}
Xdut vdd1 vdd2 vddl 0 cath clk rst_n pd code0 code1 code2 code3 code4
+ vlr0 vlr1 vlr2 vlr3 vlr4 vlr5 ready clibias_cosim

* pd held high and the reset released at 100 ns with vddl up until 2 us,
* then vddl and every logic input fall to 0 V
.control
save i(V1) i(V2) i(Vil)
tran 2n 4u
meas tran i1 avg i(V1) from = 1.5u to = 2u
meas tran i2 avg i(V2) from = 1.5u to = 2u
meas tran il avg i(Vil) from = 1.5u to = 2u
meas tran j1 avg i(V1) from = 3.5u to = 4u
meas tran j2 avg i(V2) from = 3.5u to = 4u
meas tran jl avg i(Vil) from = 3.5u to = 4u
let ipd_reset = -1e6 * (i1 + i2)
let il_reset = 1e6 * il
let ipd_novddl = -1e6 * (j1 + j2)
let il_novddl = 1e6 * jl
echo "held in reset: vdd1 plus vdd2 $&ipd_reset uA, of which the laser $&il_reset uA"
echo "vddl at 0 V: vdd1 plus vdd2 $&ipd_novddl uA, of which the laser $&il_novddl uA"
let ipd = ipd_reset
if ipd_novddl > ipd_reset
  let ipd = ipd_novddl
end
echo "i_pd_ua = $&ipd"
.endc
.end
