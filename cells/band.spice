* band select: the pins' pull-downs and one enable for each channel
.subckt band band_915 low_gain enable_915 enable_915_b vdd vss

* open pins read as 2.44 ghz and high gain. each pull-down is a weak nmos,
* in saturation while its pin is high, where it draws several tens of uA from
* the pin's driver. that is enough to pull an open pin down against the
* feedback of both channels' receivers
xmpdb band_915 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpdl low_gain vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* receiver with about 0.3 V of hysteresis, as low_gain's in the mode cell
xrpin band_915 band_in vss sky130_fd_pr__res_high_po w=0.35 l=20
xrfb enable_915 band_in vss sky130_fd_pr__res_high_po w=0.35 l=120
xcpin band_in vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmb1p band_b band_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1n band_b band_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* enables, each drives about 20 switch gates. enable_915 closes the
* receiver's feedback
xmep enable_915 band_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 8 um pull-down: enable_915 is low while the 2.44 ghz channel runs, and 0 dbm
* at its pin couples about 0.5 ma through the 80 um gate hold's overlap into
* this net, which a 1 um device let dip 0.1 V below ground
xmen enable_915 band_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xmebp enable_915_b enable_915 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xmebn enable_915_b enable_915 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends band
