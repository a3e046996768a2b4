"""The two channels as the model's block runs see them."""

from dataclasses import dataclass

from rfmeas.post import CHANNELS as BENCH_CHANNELS
from rfmeas.post import Channel as BenchChannel


@dataclass(frozen=True)
class Channel:
    name: str
    bench: BenchChannel  # frequencies, DFT window and band, as the conversion bench takes them
    top_level: str
    fixture: str
    cells: tuple  # files that signoff's netlist supplies in place of the top level's includes
    coils: str  # file that places the coils below
    notch_coil: str
    load_coil: str
    rf_in: str
    node_b: str  # node B at the coil's end of its wiring
    node_c: str  # the notch node at the coil's other end
    lna_out: str
    lo_sources: tuple  # (source, its node) of each LO phase
    stop: float
    step: float
    sweep: tuple  # points, first and last frequency of the AC and noise runs

    def __getattr__(self, name):
        # the frequencies, window and band are the conversion bench's own
        if name in ("wanted", "image", "lo", "window", "band"):
            return getattr(self.bench, name)
        raise AttributeError(name)

    def tran(self):
        return f"tran 2p {self.stop:.6g} 0 {self.step:.6g}"

    def sweep_arguments(self):
        points, first, last = self.sweep
        return f"lin {points} {first:.6g} {last:.6g}"


CHANNELS = {
    # 20 MHz steps put the image, the lo and the wanted frequency on the grid
    "2g44": Channel(
        name="2g44",
        bench=BENCH_CHANNELS["2g44"],
        top_level="cells/frontend.spice",
        fixture="benches/fixture.spice",
        cells=("core", "mixer", "if_buffer"),
        coils="cells/coils.spice",
        notch_coil="xl2",
        load_coil="xld",
        rf_in="rf_in",
        node_b="cascode_coil",
        node_c="notch_coil",
        lna_out="lna_out",
        lo_sources=(("vlop", "lo_p_src"), ("vlon", "lo_n_src")),
        stop=80e-9,
        step=6.5e-12,
        sweep=(301, 0.4e9, 6.4e9),
    ),
    # the whole front end with band_915 high. 5 MHz steps put 315, 615 and
    # 915 MHz on the grid
    "915": Channel(
        name="915",
        bench=BENCH_CHANNELS["915"],
        top_level="cells/frontend_915.spice",
        fixture="benches/fixture_915.spice",
        cells=("core", "core_915", "mixer", "mixer_915", "if_buffer"),
        coils="cells/frontend_915.spice",
        notch_coil="xl2915",
        load_coil="xld915",
        rf_in="rf_in_915",
        node_b="cascode_coil_915",
        node_c="notch_coil_915",
        lna_out="lna_out_915",
        lo_sources=(("vlo915p", "lo_915_p_src"), ("vlo915n", "lo_915_n_src")),
        stop=110e-9,
        step=15e-12,
        sweep=(381, 0.1e9, 2.0e9),
    ),
}
