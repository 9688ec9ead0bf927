* Bench VCSEL: sharp-knee junction, 20 ohm series, 1 pF across the junction
* Not part of the IP. The junction sits at the knee voltage for 6 mA at 27 C and falls 2 mV/K.
* laser_at reads its knee from a node, so a bench can step it with alter instead of a reset.
.subckt laser_at anode cathode knee
Rs anode j 20
Cj j cathode 1p
Rleak j cathode 1g

* ideality 0.2; the exponent is limited past 12 to keep Newton steps finite
Bj j cathode I = 6m * (x(v(j,cathode), v(knee)) < 12 ? exp(x(v(j,cathode), v(knee)))
+ : exp(12) * (1 + x(v(j,cathode), v(knee)) - 12))
.func x(v, k) = (v - k + 2m * (temper - 27)) / (0.2 * 8.617e-5 * (temper + 273.15))
.ends laser_at

.subckt laser anode cathode vknee=1.0
Vknee knee 0 {vknee}
Xjunction anode cathode knee laser_at
.ends laser
