.. written by doc/kick.py from its own signoff sim run

Kick of M2's gate
=================

M2's gate (cascode_gate in the core) is held at RF by the 1 pF MIM xcbyp to
vss. Seen in series, the gate of the cascode device shows a negative
resistance of -gm2 / (w^2 C_gs2 C_node), a few ohms from 10 to 16 GHz. A few
hundred picohenries in the return of the bypass can resonate with the gate
there. A capacitance-only extraction never shows that inductance, so it is put
in by hand on a copy of the schematic and the gate is kicked.

The patch tests/cases/kick_bypass_return.patch places a lossless inductor in
series with the return of xcbyp to vss. doc/kick.py applies it to a copy of
the cells under build/kick/ and never to cells/. The testbench benches/kick.sp
holds the front end at its high-gain operating point with the LO at its mean
(DC) and no RF. An ideal 2 mA current pulse of 50 ps into cascode_gate kicks
the gate 1 ns after the start, and the transient runs to 200 ns after the kick
with a maximum step of 2 ps.

Results
-------

The late peak to peak is that of cascode_gate from 170 to 190 ns after the
kick. The ring is cascode_gate less its 1 ns running mean, which removes the
gate's slow recovery through the feed resistor, and the ring frequency is its
spectral peak while it lasts. The ring-down time is the last time after the
kick at which the ring reaches 1 mV, and counts only when at least 10 ns of
quiet follow inside the run.

.. list-table::
   :header-rows: 1

   * - Inductance (nH)
     - Late peak to peak (mV)
     - Ring frequency (GHz)
     - Ring-down
   * - 0.5
     - 2.3
     - under 1 ns of ring
     - 0.6 ns
   * - 1
     - 2.3
     - under 1 ns of ring
     - 1.0 ns
   * - 2
     - 2.3
     - 8.02
     - 2.6 ns

Every case rings down within the run.

.. image:: kick.png

Run
---

The figures come from one run at tt through the device models of signoff. The
netlist is the schematic of core, mixer, if_buffer, from the patched copy
under build/kick/cells/ that the generated configuration build/kick/kick.toml
names. That configuration includes the project's corners from
signoff/frontend.limits.toml. The run was made with the command below::

    signoff sim build/kick/kick.toml kick --corner tt -j 1 --at bypass_return_l=0.5n,1n,2n --out build/kick/run
