clibias psrr: rejection from Vdd1 to laser current, core with static inputs
.include $ROOT/ip/clibias_core.spice
.include $ROOT/benches/lib/laser.spice
.include $ROOT/benches/lib/core_drive.spice
.include $ROOT/benches/lib/nodesets.spice
.param code = 4 vlr = 0 vknee = 1.0
* codes 4 to 24 in steps of cstep (make sweep-rejection sets 1)
.param cstep = 10
.csparam cstep = {cstep}
* Nodesets start each operating point near its answer: ns_temp takes the run's temperature
* below, and ns_vdd2 is the Vdd2 of the run.
.param ns_temp = 1000 ns_vdd2 = {vdd2}
.options reltol = 1e-4 rshunt = 1e12

V1 vdd1 0 DC {vdd} AC 1
V2 vdd2 0 {vdd2}
VL vddl 0 {vddl}
Vil vdd2 an 0
Xlaser an cath laser vknee = {vknee}
Xcore vdd1 vdd2 vddl 0 cath vz vz en_ref_l filt_l en_reg_l
+ b0_l b1_l b2_l b3_l b4_l v0_l v1_l v2_l v3_l v4_l v5_l
+ cmp_en_l cmp_clk_l swap_l decision_l offset0_l offset1_l offset2_l offset3_l offset4_l offset5_l
+ offset_sign_l knee0_l knee1_l knee2_l knee3_l knee4_l knee5_l knee6_l knee7_l knee_sign_l
+ slope0_l slope1_l slope2_l slope3_l slope4_l slope5_l slope6_l slope_sign_l clibias_core

* 20 log10(|i_laser| / I_laser / 1 V), worst from 1 Hz to 10 MHz and at 100 MHz
.control
alterparam ns_temp = $temp
set worst = -1000
set worst100 = -1000
foreach knee 1.0 1.3
  if $knee = 1.0
    alterparam vlr = 0
  else
    alterparam vlr = 60
  end
  alterparam vknee = $knee
  set c = 4
  dowhile $c <= 24
    alterparam code = $c
    reset
    op
    let idc = i(Vil)
    set idc = $&idc
    ac dec 10 1 100meg
    let rej = db(i(Vil) / $idc)
    set curve = psrr-k{$knee}-c{$c}.txt
    wrdata $curve rej
    meas ac peak max rej from=1 to=10meg
    meas ac at100 find rej at=100meg
    echo "vknee $knee code $c: ilaser $idc A, worst to 10 MHz $&peak dB, at 100 MHz $&at100 dB"
    if peak > $worst
      set worst = $&peak
    end
    if at100 > $worst100
      set worst100 = $&at100
    end
    let cnext = $c + cstep
    set c = $&cnext
  end
end
echo "psrr_db = $worst"
echo "psrr100m_db = $worst100"
.endc
.end
