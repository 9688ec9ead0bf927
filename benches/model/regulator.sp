model blocks: regulator error against Vdd2 and load, termination resistance
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vlrset = 1.04
.options rshunt = 1e12

V1 vdd1 0 {vdd}
V2 vdd2 0 {vdd2}

* the reference's other outputs, held near their working points in the core
Vdac ip_dac 0 1.34
Vrepbias ip_rep 0 1.05

* vrep from an ideal replica, and the cathode a small step off it to load the termination
Vlr vdd2 vrep {vlrset}
Vstep cath vrep 0
.save i(Vstep) v(vz) v(vrep) v(cath)

* reference, amplifier and pass device enabled
Xref vdd1 0 vdd1 0 ip_dac ip_rep ip_amp ip_sink in_amp ip_cmp ref_beta
XLc ip_cmp ip_cmp 0 0 sg13_hv_nmos w=10u l=1u
Xamp vdd1 vdd2 0 vz vrep gate ip_amp in_amp vdd1 0 vdd1 0 erramp
Xdrv vdd1 0 gate vz cath ip_sink vdd1 0 vdd1 0 vzdrive

.control
set wr_singlescale
set wr_vecnames

* both ends of the replica's range, 1.04 V at knee 0 and 2 mA, 1.54 V at knee 60 and 12 mA
foreach v 1.04 1.54
  alterparam vlrset = $v
  reset
  destroy all
  dc V2 2.2 2.7 0.25
  let verr = v(vz) - v(vrep)
  wrdata reg-vdd2-{$v}.txt verr
  destroy all
  dc Vstep -0.01 0.01 0.005
  let verr = v(vz) - v(vrep)
  let iload = i(Vstep)
  let vt = v(vz) - v(cath)
  wrdata reg-load-{$v}.txt verr iload vt
end
.endc
.end
