.. written by model/sweeps.py (make compression) from the runs listed below

Compression
===========

The model cascades two block runs of the model bench for each mode. The LNA
runs alone at rising input (lna_hg.sp and lna_lg.sp), loaded by the mixer with
its LO sources held at their mean and without the IF buffer, and the mixer
with the IF buffer runs with the LO going and lna_out driven from a source
(mixer.sp). Each curve is taken against its own first point and scaled by
the small-signal gains of the LNA's cut runs (ss_hg.sp and ss_lg.sp) and of
the mixer run. The whole chain at the same levels (chain_hg.sp and
chain_lg.sp) gives the transistors' curve, which the model is compared with
and never reads. High gain runs from -50 to -15 dBm and low gain from
-40 to +5 dBm, with 0 dBm a point of its own. Every run of a corner is in
build/sweeps/CORNER/spec/model/CORNER.

In the table, the conversion gain is the small-signal value at the lowest
level. The model's input P1dB is read from its cascaded curve, and the
chain's between its points.

=============  =========  ===========================  ===========================  =======================  =======================
Corner         Mode       Conversion gain, model (dB)  Conversion gain, chain (dB)  Input P1dB, model (dBm)  Input P1dB, chain (dBm)
=============  =========  ===========================  ===========================  =======================  =======================
tt             high gain  19.08                        19.11                        -28.5                    -28.6                  
tt             low gain   -29.54                       -29.81                       -12.6                    -12.6                  
ss_hot         high gain  16.09                        16.01                        -25.1                    -25.1                  
ss_hot         low gain   -27.38                       -27.55                       -12.1                    -12.2                  
ff_cold        high gain  16.62                        16.70                        -26.7                    -26.9                  
ff_cold        low gain   -33.08                       -33.41                       -13.5                    -13.5                  
ss_cold        high gain  19.02                        18.94                        -27.7                    -27.7                  
ss_cold        low gain   -23.49                       -23.64                       -12.1                    -12.0                  
ss_hot_low_rc  high gain  11.23                        11.29                        -22.7                    -22.8                  
ss_hot_low_rc  low gain   -33.56                       -34.05                       -13.0                    -13.0                  
=============  =========  ===========================  ===========================  =======================  =======================

Low gain
--------

The low-gain conversion gain against its value at -40 dBm, in dB, from
the model (lna_lg.sp cascaded with mixer.sp) and from the chain (chain_lg.sp).
In its own run, the conversion bench bounds the low-gain gain at 0 dBm to
1 dB above its value at -30 dBm (cg_lg_expansion_db).

=============  ==============  ==============  =============  =============  ============  ============  =============  =============
Corner         -11 dBm, model  -11 dBm, chain  -5 dBm, model  -5 dBm, chain  0 dBm, model  0 dBm, chain  +5 dBm, model  +5 dBm, chain
=============  ==============  ==============  =============  =============  ============  ============  =============  =============
tt             -1.61           -1.60           -5.79          -5.78          -10.51        -10.51        -16.48         -16.48       
ss_hot         -1.36           -1.36           -5.33          -5.32          -10.21        -10.20        -16.19         -16.19       
ff_cold        -2.45           -2.44           -7.53          -7.54          -11.19        -11.20        -15.88         -15.89       
ss_cold        -1.42           -1.41           -5.93          -5.91          -11.02        -11.00        -16.89         -16.88       
ss_hot_low_rc  -1.86           -1.86           -6.35          -6.35          -10.47        -10.47        -15.50         -15.51       
=============  ==============  ==============  =============  =============  ============  ============  =============  =============

Every corner's model bench ran.

These rows of signoff/frontend.toml were missed in the runs:

- ss_hot_low_rc: p1db_step, missed on the schematic: 9.7254 dB (at least 12) at ss_hot_low_rc

The runs:

    signoff sim signoff/frontend.toml model --corner tt --out build/sweeps/tt
    signoff sim signoff/frontend.toml model --corner ss_hot --out build/sweeps/ss_hot
    signoff sim signoff/frontend.toml model --corner ff_cold --out build/sweeps/ff_cold
    signoff sim signoff/frontend.toml model --corner ss_cold --out build/sweeps/ss_cold
    signoff sim signoff/frontend.toml model --corner ss_hot_low_rc --out build/sweeps/ss_hot_low_rc

.. image:: compression.png
