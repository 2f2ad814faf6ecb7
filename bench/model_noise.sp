model_noise: trip levels and input-referred noise of det1 and det4, for the loop model
* ============================================================================
* model_noise.sp : det1 and det4 noise at their operating points
* ============================================================================
* The model bench runs this deck in its own folder, where header.spice and
* cells.spice include the corner's header and netlist. Each detector senses a
* drain-source voltage from a DC source, with its sense pin on its own
* switch's source. A DC sweep finds the trip, where the detector's ls_det
* output falls, and the noise is taken 40 mV before it, where the sense
* stage is in its active region. Beyond the trip the gain stage regenerates
* and no small-signal operating point exists. The output is the sense node
* Q, and the input-referred figure is the noise integrated at Q over its own
* bandwidth, divided by the low-frequency gain from the input to Q.

.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd18  0      {vdd}
vinp   vinp   0      {vin}
vp     vp     0      5.3
iref   vdd18  iref   10u
xbias  vdd18  0      iref   vbn    vbp    ib1    ib4    bias

* ----------------------------------------------------------------------------
* det1, sensing S1's source-drain voltage below VIN
* ----------------------------------------------------------------------------
vsd1   vinp   x1     dc 0.5 ac 1
xdet1  vinp   0      vinp   x1     ib1    d1     d1b    det1
xls1   vdd18  0      d1     d1b    e1     ls_det
cwe1   e1     0      30f

* ----------------------------------------------------------------------------
* det4, sensing S4's drain-source voltage above PGND
* ----------------------------------------------------------------------------
vsd4   x3     0      dc 0.5 ac 1
xdet4  vp     0      0      x3     ib4    d4     d4b    det4
xls4   vdd18  0      d4     d4b    e4     ls_det
cwe4   e4     0      30f

* Sparse replaces KLU, which breaks .noise.
.options sparse
.control
set num_threads=1
set sqrnoise

* ----------------------------------------------------------------------------
* Trip levels
* ----------------------------------------------------------------------------
dc vsd1 0.6 2 10m
let trip1 = -1
meas dc trip1 when v(e1)=0.9 fall=1
set trip1 = "$&trip1"
destroy all
dc vsd4 1.5 3.5 10m
let trip4 = -1
meas dc trip4 when v(e4)=0.9 fall=1
set trip4 = "$&trip4"
destroy all
echo "det1_trip_v = $trip1"
echo "det4_trip_v = $trip4"

* ----------------------------------------------------------------------------
* Noise 40 mV before each trip
* ----------------------------------------------------------------------------
let bias1 = $trip1 - 0.04
let bias4 = $trip4 - 0.04
alter vsd1 dc = $&bias1
alter vsd4 dc = $&bias4
echo "det1_bias_v = $&bias1"
echo "det4_bias_v = $&bias4"

noise v(xdet1.q) vsd1 dec 20 1k 10G 1
let total = sqrt(onoise_total)
echo "det1_onoise_v = $&total"
write model_noise_det1.raw
setplot previous
let gain = sqrt(onoise_spectrum[0] / inoise_spectrum[0])
echo "det1_gain = $&gain"
destroy all

noise v(xdet4.q) vsd4 dec 20 1k 10G 1
let total = sqrt(onoise_total)
echo "det4_onoise_v = $&total"
write model_noise_det4.raw
setplot previous
let gain = sqrt(onoise_spectrum[0] / inoise_spectrum[0])
echo "det4_gain = $&gain"
destroy all

echo "noise_run_done"
quit
.endc

.end
