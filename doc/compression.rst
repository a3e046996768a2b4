.. written by model/sweeps.py (make compression) from the runs listed below

Compression
===========

The input compression of each mode comes from the model, which takes the
LNA's compression from chain runs at rising input and the mixer and IF
buffer's compression from their own run with lna_out driven, and composes
the two. The last column is the input P1dB of the same chain runs on the
transistors, read between their points (-50 to -15 dBm in high gain, -40 to
0 dBm in low gain). All runs use the extracted core, schematic mixer and IF buffer.

=============  =========  ====================  =======================  =============================
Corner         Mode       Conversion gain (dB)  Input P1dB, model (dBm)  Input P1dB, transistors (dBm)
=============  =========  ====================  =======================  =============================
tt             high gain  19.48                 -28.7                    -28.7                        
tt             low gain   -16.48                -8.9                     -8.7                         
ss_hot         high gain  13.86                 -22.7                    -22.7                        
ss_hot         low gain   -17.70                -10.2                    -10.1                        
ff_cold        high gain  19.23                 -29.2                    -29.5                        
ff_cold        low gain   -17.37                -9.6                     -9.3                         
ss_cold        high gain  16.96                 -25.6                    -25.6                        
ss_cold        low gain   -15.02                -10.2                    -10.1                        
ss_hot_low_rc  high gain  13.93                 -25.2                    -25.3                        
ss_hot_low_rc  low gain   -20.06                -9.9                     -9.8                         
=============  =========  ====================  =======================  =============================

Every corner's model bench ran.

The runs:

    signoff sim signoff/frontend.toml model --corner tt --out build/sweeps/tt
    signoff sim signoff/frontend.toml model --corner ss_hot --out build/sweeps/ss_hot
    signoff sim signoff/frontend.toml model --corner ff_cold --out build/sweeps/ff_cold
    signoff sim signoff/frontend.toml model --corner ss_cold --out build/sweeps/ss_cold
    signoff sim signoff/frontend.toml model --corner ss_hot_low_rc --out build/sweeps/ss_hot_low_rc

.. image:: compression.png
