* bias from the 100 uA bench reference, replica of the lna stack
.subckt bias iref bias_gate bias_cascode release_ref pref bias_mixer bias_lo bias_buffer bias_mixer_915 enable_915 enable_915_b vdd vss

* reference
xmn0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xmn1 pref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* pmos mirror, 5 um fingers, wide enough for about 0.1 V of saturation so that
* the feeds keep their current with 0.3 V across them at ss_cold
xmp0 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4

* replica of m1 and m2 at 1/24, m1r's gate taken from m2r's drain so that
* m1r sits at the same drain voltage as m1
xmpr bias_gate pref vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=0.5 nf=25 ad=17.4 as=18.85 pd=127 ps=137.5
xm2r bias_gate bias_cascode replica_b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xm1r replica_b bias_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xcbg bias_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* cascode level, a diode plus an ir drop puts node b near 0.55 V. 100 uA keeps
* the node near 7 kohm, so recharging m2's gate after low gain droops it little
xmpc bias_cascode pref vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
* release_ref is about 60 mV under bias_cascode, for the mode interlock
xrtap bias_cascode release_ref vss sky130_fd_pr__res_high_po w=2.85 l=3.6
xrc release_ref cascode_diode vss sky130_fd_pr__res_high_po w=0.69 l=12.4
xm5 cascode_diode cascode_diode vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.35
* 5 pF holds the level while m2's gate recharges
xcbc1 bias_cascode vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xcbc2 bias_cascode vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xcbc3 bias_cascode vss sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87

* mixer gm references, 1/12 of each mixer's gm device at 50 uA. each leg is
* fed only while its channel is selected, and its gm devices are off otherwise
xmpm mixer_feed pref vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.5
xmpms bias_mixer enable_915 mixer_feed vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm bias_mixer bias_mixer vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmmoff bias_mixer enable_915 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmpm9 mixer_915_feed pref vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.5
xmpm9s bias_mixer_915 enable_915_b mixer_915_feed vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm9 bias_mixer_915 bias_mixer_915 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmm9off bias_mixer_915 enable_915_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer tail reference
xmpb bias_buffer pref vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.5
* 1/16 of the buffer tail at 50 uA
xmb bias_buffer bias_buffer vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lo common mode near 1.3 V, no dc load
xmpl bias_lo pref vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.5
xrl bias_lo lo_diode vss sky130_fd_pr__res_high_po w=0.35 l=10
xml lo_diode lo_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbl bias_lo vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends bias
