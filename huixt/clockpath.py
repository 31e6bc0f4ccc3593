from __future__ import annotations

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CELLS = ["io_pad", "rx_term", "clk_rx"]
EDGE = 60e-12           # bench clock edges, 0 to 100 %, as the clkrx bench
RSRC = 50.0


def source_text(vdd: float, t_first: float, periods: int, period: float) -> str:
    """The bench clock: at VDD / 2 until its first rising edge (50 % at t_first), then
    `periods` whole periods, low after the last. Resting at the mean level starts clk_rx's
    coupling capacitor at its settled charge."""
    if periods < 1 or t_first < EDGE:
        raise ValueError("the clock needs a period or more and its first edge after t = EDGE")
    half = EDGE / 2
    pts = [(0.0, vdd / 2), (t_first, vdd / 2), (t_first + half, vdd)]
    for k in range(periods):
        a = t_first + k * period
        if k:
            pts += [(a - half, 0.0), (a + half, vdd)]
        pts += [(a + period / 2 - half, vdd), (a + period / 2 + half, 0.0)]
    body = " ".join(f"{t:.6e} {v:.6g}" for t, v in pts)
    words = body.split(" ")
    lines = [" ".join(words[k:k + 16]) for k in range(0, len(words), 16)]
    return "PWL(" + "\n+ ".join(lines) + ")"


def clock_path(vdd: float, t_first: float, periods: int, period: float = 1.25e-9,
               ckp: str = "ckp", ckn: str = "ckn") -> str:
    """Deck text of the lane's real clock path, from a bench clock source through 50 ohm
    to this lane's CKP and CKN: io_pad, the clock line chan1, the far io_pad and rx_term,
    clk_rx with the 16-lane load. It holds the chan1 and clk_fanout15 subcircuits and its
    own supply (node vddc); the caller adds the netlists of CELLS, its slicers and rx_des
    (or their clock pins) on ckp and ckn. CKP follows the source (it falls a path delay after
    each falling source edge), CKN is its complement. Node and device names start with cp."""
    chan = (ROOT / "channel" / "chan1.spice").read_text()
    load = (ROOT / "lane" / "clkload.spice").read_text()
    return "\n".join([
        chan, load,
        "* CLOCK PATH",
        f"VCPDD vddc 0 {vdd:.6g}",
        f"VCPCK cpsrc 0 {source_text(vdd, t_first, periods, period)}",
        f"RCPCK cpsrc cpnear {RSRC:g}",
        "XCPPN cpnear cpline vddc 0 io_pad",
        "XCPCH cpline cpfar 0 chan1",
        "XCPPF cpfar cpin vddc 0 io_pad",
        "XCPTM cpin vddc 0 rx_term",
        f"XCPRX cpin {ckp} {ckn} vddc 0 clk_rx",
        f"XCPFAN {ckp} {ckn} vddc 0 clk_fanout15",
        "XCPWIN cpin 0 cparasitic c=10f      ; clock pad strap to the termination and clk_rx, ~50 um",
        f"XCPWP {ckp} 0 cparasitic c=24f     ; to slicer 0 and rx_des, ~120 um",
        f"XCPWN {ckn} 0 cparasitic c=24f     ; to slicer 1 and rx_des, ~120 um",
        ""])
