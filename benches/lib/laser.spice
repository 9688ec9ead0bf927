* Bench VCSEL: sharp-knee junction, 20 ohm series, 1 pF across the junction
* Not part of the IP. The junction sits at vknee for 6 mA at 27 C and falls by tc a kelvin.
.subckt laser anode cathode vknee=1.0 rs=20 tc=2m
Rs anode j {rs}
Cj j cathode 1p
Rleak j cathode 1g

* ideality 0.2; the exponent is limited past 12 to keep Newton steps finite
Bj j cathode I = 6m * (x(v(j,cathode)) < 12 ? exp(x(v(j,cathode))) : exp(12) * (1 + x(v(j,cathode)) - 12))
.func x(v) = (v - vknee + tc * (temper - 27)) / (0.2 * 8.617e-5 * (temper + 273.15))
.ends laser
