model blocks: DAC current against code and cathode, replica voltage against knee, current, Vdd2 and temperature
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param code = 1 vlr = 0
.func bit(n, k) = floor(n / pow(2, k)) - 2 * floor(n / pow(2, k + 1))
.options rshunt = 1e12

V1 vdd1 0 {vdd}
V2 vdd2 0 {vdd2}
Vcath cath 0 1.2
.save i(Vcath) v(vdd2) v(vrep)

* the reference's other outputs, held near their working points in the core
Vamp ip_amp 0 1.15
Vsink ip_sink 0 0.86
Vcmp ip_cmp 0 0.86
Vinamp vdd2 in_amp 0.83

* DAC bits on vdd1, knee bits on vdd2, as the shifters give them
Eb0 b0 0 vdd1 0 {bit(code, 0)}
Eb1 b1 0 vdd1 0 {bit(code, 1)}
Eb2 b2 0 vdd1 0 {bit(code, 2)}
Eb3 b3 0 vdd1 0 {bit(code, 3)}
Eb4 b4 0 vdd1 0 {bit(code, 4)}
Eb0b b0_b 0 vdd1 0 {1 - bit(code, 0)}
Eb1b b1_b 0 vdd1 0 {1 - bit(code, 1)}
Eb2b b2_b 0 vdd1 0 {1 - bit(code, 2)}
Eb3b b3_b 0 vdd1 0 {1 - bit(code, 3)}
Eb4b b4_b 0 vdd1 0 {1 - bit(code, 4)}
Ev0 v0 0 vdd2 0 {bit(vlr, 0)}
Ev1 v1 0 vdd2 0 {bit(vlr, 1)}
Ev2 v2 0 vdd2 0 {bit(vlr, 2)}
Ev3 v3 0 vdd2 0 {bit(vlr, 3)}
Ev4 v4 0 vdd2 0 {bit(vlr, 4)}
Ev5 v5 0 vdd2 0 {bit(vlr, 5)}
Ev0b v0_b 0 vdd2 0 {1 - bit(vlr, 0)}
Ev1b v1_b 0 vdd2 0 {1 - bit(vlr, 1)}
Ev2b v2_b 0 vdd2 0 {1 - bit(vlr, 2)}
Ev3b v3_b 0 vdd2 0 {1 - bit(vlr, 3)}
Ev4b v4_b 0 vdd2 0 {1 - bit(vlr, 4)}
Ev5b v5_b 0 vdd2 0 {1 - bit(vlr, 5)}

* reference, mirror and replica enabled, filters in use
Xref vdd1 0 vdd1 0 ip_dac ip_rep ip_amp ip_sink in_amp ip_cmp ref_beta
Xbias vdd1 0 cath ip_dac vdd1 0 vdd1 0 b0 b1 b2 b3 b4 b0_b b1_b b2_b b3_b b4_b
+ g gref dref d0 d1 d2 d3 d4 ka0 ka1 ka2 ka3 ka4 kb0 kb1 kb2 kb3 kb4 icopy_a icopy_b dac_bias
Xarray g gref dref d0 d1 d2 d3 d4 ka0 ka1 ka2 ka3 ka4 kb0 kb1 kb2 kb3 kb4 0 dac_array
Xrep vdd2 0 ip_rep vdd1 0 v0 v1 v2 v3 v4 v5 v0_b v1_b v2_b v3_b v4_b v5_b
+ icopy_a icopy_b vrep 0
+ lgood 0 0 0 0 0 0 0 0 0 trimoff 0 0 0 0 0 0 0 0 trimoff replica

* servo trims at zero, vddl good
Vlg lgood 0 {vdd}
Vtoff trimoff 0 {vdd2}

.control
set wr_singlescale
set wr_vecnames

* each bit alone over the laser's cathode range, knee code 0
foreach c 1 2 4 8 16
  alterparam code = $c
  alterparam vlr = 0
  reset
  destroy all
  dc Vcath 0.6 1.8 0.1
  let idac = -i(Vcath)
  let vlr = v(vdd2) - v(vrep)
  wrdata dac-k0-c{$c}.txt idac vlr
end

* knee code 60 at two currents
foreach c 4 16
  alterparam code = $c
  alterparam vlr = 60
  reset
  destroy all
  dc Vcath 1.2 1.2 0.1
  let idac = -i(Vcath)
  let vlr = v(vdd2) - v(vrep)
  wrdata knee-k60-c{$c}.txt idac vlr
end

* supply and temperature at both knees
foreach k 0 60
  alterparam code = 16
  alterparam vlr = $k
  reset
  destroy all
  dc V2 2.2 2.7 0.25
  let idac = -i(Vcath)
  let vlr = v(vdd2) - v(vrep)
  wrdata vdd2-k{$k}-c16.txt idac vlr
  destroy all
  dc temp $TEMP_LOW $TEMP_HIGH 10
  let idac = -i(Vcath)
  let vlr = v(vdd2) - v(vrep)
  wrdata temp-k{$k}-c16.txt idac vlr
end
.endc
.end
