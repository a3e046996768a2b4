* 2.44 ghz channel: core, mixer, if buffer and its four coils, the top level of
* that channel's testbenches. the core sits at the top so that its inner nets
* keep one name in the schematic and in the extraction. the 915 mhz channel's
* cells are left out, since they idle while this channel runs, and its
* mixer's four switch drains stand as capacitance on the shared loads
.include coil.spice
.include core.spice
.include mixer.spice
.include if_buffer.spice
.include coils.spice

xcore gate source cascode notch lna_out low_gain band_915 iref bias_mixer bias_lo bias_buffer
+ bias_gate bias_cascode release_ref pref bias_mixer_915 enable_915 enable_915_b vdd vss core
xmixer lna_out lo_p lo_n mixer_drain_p mixer_drain_n mix_p mix_n bias_mixer bias_lo vdd vss mixer
xbuffer mix_p mix_n if_p if_n bias_buffer vdd vss if_buffer

* idle 915 mhz mixer, two switch drains on each load
cw_mixer_915_p mixer_drain_p vss 60f
cw_mixer_915_n mixer_drain_n vss 60f

cw_lo_p lo_p vss 20f
cw_lo_n lo_n vss 20f
