* First integrator's OTA noise in the integrating phase, referred to the modulator's input: Cs1
* leaves phase 2 holding the summing node's noise voltage, so that voltage is the input's. Its
* whole band is sampled and folds flat, a 1/OSR share in band, and the flicker part below the
* band's edge stands in the band as it is: in band, sampled^2/OSR + flicker_in_band^2.
* (ngspice -b design/dsm_loop/ota_noise.sp after make joined)

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vcm=0.9
.include ../../build/netlist/dsm_ota_joined.spice
.include ../../build/netlist/dsm_int1_caps_joined.spice

* phase 2: Cs1 from its reference to the summing node, Ci1 round the OTA, Cs2 of the second
* integrator on the output; the 1e12 ohm resistor only gives the summing node its DC point
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias vdd ibias 40u
Vref reference 0 dc {vcm} ac 1
Xcaps sum reference sum out 0 dsm_int1_caps
Xota vcm sum out ibias vdd 0 dsm_ota
Cs2 out vcm 0.497p
Rdc out sum 1e12

.control
set num_threads=1
noise v(sum) vref dec 40 1 20g
setplot noise2
let sampled_uv = 1e6*onoise_total
echo "sampled_uv = $&sampled_uv"
noise v(sum) vref dec 40 6k 100k
setplot noise4
let band_uv = 1e6*onoise_total
echo "flicker_in_band_uv = $&band_uv"
.endc
.end
