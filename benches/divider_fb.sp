* divider_fb: FB's response to VOUT at the loop's unity-gain frequency (2 MHz)
*
* The divider alone, driven on VOUT by an ideal source, FB loaded as the regulator loads it:
* the gates of the error amplifier's input and the comparator's input pair, taken as 0.45 pF
* to ground (the upper end of the 0.35 to 0.45 pF that the design review counts in R12). The
* feed-forward cmim across the upper leg cancels the pole of that load with the 30 kOhm
* Thevenin resistance when the two legs' time constants agree; the drawn units' capacitance
* to the substrate (in the extraction) upsets that. Figures: FB/VOUT at DC and its phase at
* 2 MHz (the row), with its magnitude there.

* --- force: VOUT at 1.2 V with a 1 V AC
VVOUT vout 0 dc 1.2 ac 1

* --- dut: the divider
XDUT vout fb 0 divider

* --- load: the next stage's input capacitance on FB
CLOAD fb 0 0.45p

* --- measure
.control
op
let ratio = v(fb)/v(vout)
echo "fb_ratio = $&ratio"
ac lin 1 2meg 2meg
let h = v(fb)/v(vout)
let ph = cph(h)*180/pi
let mag = mag(h)
let fb_phase_2mhz_deg = ph
let fb_mag_2mhz = mag
echo "fb_phase_2mhz_deg = $&fb_phase_2mhz_deg"
echo "fb_mag_2mhz = $&fb_mag_2mhz"
rusage totalcputime
shell python3 $ROOT/tools/cpu_seconds.py
.endc
.end
