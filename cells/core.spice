* lna, mode branch, bias and band select: the drawn cell
.include lna.spice
.include mode.spice
.include bias.spice
.include band.spice

.subckt core gate source cascode notch lna_out low_gain band_915 iref bias_mixer bias_lo bias_buffer
+ bias_gate bias_cascode release_ref pref bias_mixer_915 enable_915 enable_915_b vdd vss
xband band_915 low_gain enable_915 enable_915_b vdd vss band
xlna gate source cascode notch lna_out cascode_gate bias_gate enable_915_b enable_915 nand_out vdd vss lna
xmode notch cascode_gate lna_out low_gain bias_cascode release_ref iref pref enable_915_b enable_915 m3_gate nand_out vdd vss mode
xbias iref bias_gate bias_cascode release_ref pref bias_mixer bias_lo bias_buffer bias_mixer_915 enable_915 enable_915_b vdd vss bias
.ends core
