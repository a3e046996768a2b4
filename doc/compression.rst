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
tt             high gain  19.06                        19.02                        -29.6                    -29.8                  
tt             low gain   -20.86                       -20.93                       -11.5                    -11.4                  
ss_hot         high gain  13.14                        13.04                        -23.3                    -23.3                  
ss_hot         low gain   -20.45                       -20.51                       -11.3                    -11.2                  
ff_cold        high gain  19.26                        19.40                        -30.9                    -31.1                  
ff_cold        low gain   -22.07                       -22.13                       -12.3                    -12.2                  
ss_cold        high gain  16.29                        16.19                        -26.3                    -26.4                  
ss_cold        low gain   -16.48                       -16.60                       -10.9                    -10.8                  
ss_hot_low_rc  high gain  13.85                        13.95                        -26.4                    -26.5                  
ss_hot_low_rc  low gain   -22.59                       -22.72                       -11.1                    -11.0                  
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
tt             -1.14           -1.11           -3.95          -3.87          -7.77         -7.68         -12.22         -12.13       
ss_hot         -1.06           -1.04           -3.70          -3.66          -7.57         -7.52         -12.16         -12.11       
ff_cold        -1.46           -1.42           -4.91          -4.83          -8.90         -8.78         -13.38         -13.23       
ss_cold        -0.97           -0.92           -4.48          -4.41          -8.74         -8.67         -13.55         -13.48       
ss_hot_low_rc  -1.03           -1.00           -3.98          -3.95          -7.77         -7.75         -12.48         -12.52       
=============  ==============  ==============  =============  =============  ============  ============  =============  =============

Every corner's model bench ran.

The runs:

    signoff sim signoff/frontend.toml model --corner tt --out build/sweeps/tt
    signoff sim signoff/frontend.toml model --corner ss_hot --out build/sweeps/ss_hot
    signoff sim signoff/frontend.toml model --corner ff_cold --out build/sweeps/ff_cold
    signoff sim signoff/frontend.toml model --corner ss_cold --out build/sweeps/ss_cold
    signoff sim signoff/frontend.toml model --corner ss_hot_low_rc --out build/sweeps/ss_hot_low_rc

.. image:: compression.png
