from __future__ import annotations

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CELLS = ["io_pad", "rx_term", "clk_rx", "clk_split"]
EDGE = 60e-12           # bench clock edges, 0 to 100 %, as the clkrx bench
RSRC = 50.0

# Source edge to the falling CKP or CKN edge at the slicer pins, settled: the clock_path deck with
# two slicers (schematic) and the rx_des pins. A bench places its instants with it and reads the
# real edges from its waveforms. The first falling edges come 15 to 20 ps early, the third within
# 3 ps.
DELAY = {"typ": 243e-12, "slow": 316e-12, "fast": 191e-12}


def source_text(vdd: float, t_first: float, periods: int, period: float) -> str:
    """The bench clock: at VDD / 2 until its first rising edge (50 % at t_first), then
    `periods` whole periods, low after the last. Resting at the mean level starts clk_rx's
    coupling capacitor near its settled charge: the path settles in two periods, not in the
    4 ns that a source resting low takes."""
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
               ckp: str = "ckp", ckn: str = "ckn", des_pins: bool = True) -> str:
    """Deck text of the lane's real clock path, from a bench clock source through 50 ohm to
    this lane's CKP and CKN: io_pad, the clock line chan1, the far io_pad and rx_term, clk_rx,
    the bus with clk_fanout15, this lane's clk_split and the routes to its slicers. It holds the
    chan1 and clk_fanout15 subcircuits and its own supply (node vddc); the caller adds the
    netlists of CELLS and its slicers on ckp and ckn. With des_pins the rx_des clock pins are
    there too (copies of its pin inverters and what they drive); a deck that carries rx_des
    passes des_pins=False. CKP follows the source, CKN is its complement: CKP falls DELAY after
    each falling source edge, CKN after each rising one (the first rising edge, from VDD / 2,
    is at t_first). Node and device names start with cp."""
    chan = (ROOT / "channel" / "chan1.spice").read_text()
    load = (ROOT / "lane" / "clkload.spice").read_text()
    lines = [
        chan, load,
        "* CLOCK PATH",
        f"VCPDD vddc 0 {vdd:.6g}",
        f"VCPCK cpsrc 0 {source_text(vdd, t_first, periods, period)}",
        f"RCPCK cpsrc cpnear {RSRC:g}",
        "XCPPN cpnear cpline vddc 0 io_pad",
        "XCPCH cpline cpfar 0 chan1",
        "XCPPF cpfar cpin vddc 0 io_pad",
        "XCPTM cpin vddc 0 rx_term",
        "XCPRX cpin cpck vddc 0 clk_rx",
        "XCPFAN cpck vddc 0 clk_fanout15",
        f"XCPSP cpck {ckp} {ckn} vddc 0 clk_split",
        "XCPWIN cpin 0 cparasitic c=10f      ; clock pad strap to the termination and clk_rx, ~50 um",
        "XCPWCK cpck 0 cparasitic c=4f       ; bus tap to the splitter, ~20 um",
        f"XCPWP {ckp} 0 cparasitic c=24f     ; splitter to slicer 0 and rx_des, ~120 um",
        f"XCPWN {ckn} 0 cparasitic c=24f     ; splitter to slicer 1 and rx_des, ~120 um"]
    if des_pins:
        for tag, node in (("P", ckp), ("N", ckn)):
            lines += [
                f"XCPDN{tag} cpdes{tag} {node} 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; rx_des pin inverter, n side",
                f"XCPDP{tag} cpdes{tag} {node} vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; p side",
                f"XCPDW{tag} cpdes{tag} 0 cparasitic c=11f ; rx_des clock driver input ~10 fF, 1 fF wire",
                f"XCPDS{tag} {node} 0 cparasitic c=2f ; rx_des pin wire"]
    return "\n".join(lines + [""])
