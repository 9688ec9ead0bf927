clibias nodesets: the core's operating point at each knee and code, for benches/lib/nodesets.spice
* Run by make nodesets at the three corners and at ss, 85 C and Vdd2 2.7 V (a crossing row of the stray bench),
* never by CI. Each operating point is written as an ASCII raw file that tools/nodesets.py
* turns into .nodeset lines. The Vdd2 supply is first the corner's, then 2.2 V, where the
* vdd2 bench starts its sweep, unless the corner's is 2.2 V already.
.include $ROOT/ip/clibias_core.spice
.include $ROOT/benches/lib/laser.spice
.include $ROOT/benches/lib/core_drive.spice
.param code = 4 vlr = 0 vknee = 1.0 ns_vdd2 = {vdd2} ns_start = 1
.csparam ns_start_s = {ns_start}
.options reltol = 1e-4 rshunt = 1e12

V1 vdd1 0 {vdd}
V2 vdd2 0 {ns_vdd2}
VL vddl 0 {vddl}
Vil vdd2 an 0
Xlaser an cath laser vknee = {vknee}
Xcore vdd1 vdd2 vddl 0 cath vz vz en_ref_l filt_l en_reg_l
+ b0_l b1_l b2_l b3_l b4_l v0_l v1_l v2_l v3_l v4_l v5_l
+ cmp_en_l cmp_clk_l swap_l decision_l offset0_l offset1_l offset2_l offset3_l offset4_l offset5_l
+ offset_sign_l knee0_l knee1_l knee2_l knee3_l knee4_l knee5_l knee6_l knee7_l knee_sign_l
+ slope0_l slope1_l slope2_l slope3_l slope4_l slope5_l slope6_l slope_sign_l clibias_core

.control
set filetype = ascii
set supply = corner
set corner_vdd2 = 0
foreach pass 1 2
  if $pass = 2
    * a corner whose Vdd2 is already 2.2 V has its start points from the first pass, and
    * ns_start = 0 leaves them to another run of the same temperature
    if ns_start_s = 0
      echo "no start points: another run writes them"
      break
    end
    if $corner_vdd2 = 2.2
      echo "vdd2 $corner_vdd2 V: the start points are the corner's"
      break
    end
    alterparam ns_vdd2 = 2.2
    set supply = start
  end
  foreach knee 1.0 1.3
    if $knee = 1.0
      alterparam vlr = 0
    else
      alterparam vlr = 60
    end
    alterparam vknee = $knee
    foreach c 4 14 24
      alterparam code = $c
      reset
      op
      write op-t{$temp}-{$supply}-k{$knee}-c{$c}.raw
      let v2 = v(vdd2)
      set corner_vdd2 = $&v2
      echo "temp $temp vdd2 $&v2 knee $knee code $c: written"
    end
  end
end
.endc
.end
