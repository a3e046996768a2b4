* the whole front end, both channels: the 915 mhz channel's top level and the
* band change's. the core and the 2.44 ghz mixer carry parts both channels share
* (bias, band logic, mixer loads and lo filter), so this level holds every cell
.include coil.spice
.include core.spice
.include core_915.spice
.include mixer.spice
.include mixer_915.spice
.include if_buffer.spice
.include coils.spice

* 915 mhz gate coil, off chip
xlg915 rf_in_915 gate_915_pad coil l=18n q=30 f=915e6
cp_gate_915 gate_915_pad vss 150f
rg_m1_915 gate_915_pad gate_915 2.2

* degeneration bond wire and its pad
xls915 source_915 vss coil l=2.3n q=20 f=915e6
cp_source_915 source_915 vss 100f

* notch coil with its feed wiring
rw_cascode_915 cascode_915 cascode_coil_915 0.25
xl2915 cascode_coil_915 notch_coil_915 coil l=17n q=10 f=915e6
rw_notch_915 notch_coil_915 notch_915 0.25
cw_cascode_coil_915 cascode_coil_915 vss 30f
cw_notch_coil_915 notch_coil_915 vss 30f

* load coil
xld915 lna_out_915 vdd coil l=4n q=10 f=915e6
cw_lna_out_915 lna_out_915 vss 30f

xcore gate source cascode notch lna_out low_gain band_915 iref bias_mixer bias_lo bias_buffer
+ bias_gate bias_cascode release_ref pref bias_mixer_915 enable_915 enable_915_b vdd vss core
xcore_915 gate_915 source_915 cascode_915 notch_915 lna_out_915 low_gain enable_915 enable_915_b
+ bias_gate bias_cascode release_ref iref pref vdd vss core_915
xmixer lna_out lo_p lo_n mixer_drain_p mixer_drain_n mix_p mix_n bias_mixer bias_lo vdd vss mixer
xmixer_915 lna_out_915 lo_915_p lo_915_n mixer_drain_p mixer_drain_n bias_mixer_915 bias_lo vdd vss mixer_915
xbuffer mix_p mix_n if_p if_n bias_buffer vdd vss if_buffer

cw_lo_p lo_p vss 20f
cw_lo_n lo_n vss 20f
cw_lo_915_p lo_915_p vss 20f
cw_lo_915_n lo_915_n vss 20f
