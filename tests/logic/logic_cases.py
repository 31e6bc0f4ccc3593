import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import First, Timer

from huixt import model
from huixt.logiccheck import PayloadChecker, expected_trim, unknown_outputs
from logic_env import (CORE_NS, FAST_SCAN, STEP_READY, STICKY_SIDEBAND, Bench, Record,
                       link_for, signed7)

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
STRONG_CHANNEL = CASES / "channel_strong_fext.toml"
CANCEL_CHANNEL = CASES / "channel_cancel.toml"
CANCEL_PARAMS = CASES / "params_cancel.json"
CANCEL_EARLY_PARAMS = CASES / "params_cancel_early.json"

BRING_UP_CLOCKS = 120_000     # ample for a whole sequence at the bench's scan settings
SHORT_CLOCKS = 6_000          # steps 1 and 2 with room for every sideband retry
PAYLOAD_CLOCKS = 80
# After its reset the TX end keeps the sideband idle for one frame time (64 core clocks), then
# sends RESET (60); the rest covers the synchronisers and the RX end's restart.
RESET_FRAME_CLOCKS = 64 + 60 + 16


# Pass 2 over codes 0 and 1 alone (SCAN_CODES), in the cases whose subject is a reset or a later
# step: the whole scan costs about 70 % of a bring-up, and the bring-ups and scan cases cover it.
SHORT_SCAN = {**FAST_SCAN, "SCAN_CODES": 1 << 8}


def params_path(corner):
    return Path(os.environ.get("LOGIC_PARAMS_DIR", CASES)) / f"params_{corner}.json"


# ---- SHARED CHECKS ----
async def check_error(bench, record, code, what):
    sticky = await bench.rx_read("STICKY")
    err = await bench.rx_read("ERR_CODE")
    status = await bench.rx_read("STATUS")
    record.notes.update(err_code=f"{err:#04x}", sticky=f"{sticky:#05x}")
    record.check(err == code, f"{what}: ERR_CODE {err:#04x}, expected {code:#04x}")
    record.check(status & 7 == 0, f"{what}: STATUS.STEP {status & 7} after the error, expected 0")
    record.check(int(bench.dut.ready.value) == 0, f"{what}: ready is high after the error")
    kind = {1: 0, 2: 1, 3: 2, 4: 3, 5: 4}[code >> 4]
    record.check(sticky >> kind & 1 == 1, f"{what}: STICKY {sticky:#05x} lacks bit {kind}")


async def check_ready(bench, record, outcome, what, params=None):
    """READY reached with clean stickies, ALIGN locked at the offset of the lane and the RX
    pairing, and payload words whole and in order; with params, the trims against the code each
    slicer implies."""
    if not record.check(outcome == "ready", f"{what}: ended in {outcome}, not READY"):
        if outcome == "error":
            record.notes["err_code"] = f"{await bench.rx_read('ERR_CODE'):#04x}"
        return None
    sticky = await bench.rx_read("STICKY")
    record.check(sticky == 0, f"{what}: STICKY {sticky:#05x} at READY")
    status = await bench.rx_read("STATUS")
    record.check(status & 7 == STEP_READY and status >> 10 & 1,
                 f"{what}: STATUS {status:#06x} at READY (step 7 and LOCKED expected)")
    codes = await bench.codes()
    record.notes.setdefault("codes", []).append(codes)
    record.check(bench.lane.unknown_ticks == 0,
                 f"{what}: the lane read unknown values on {bench.lane.unknown_ticks} ticks")

    align = await bench.rx_read("ALIGN")
    expected = bench.expected_align()
    record.check(align >> 8 & 1 == 1, f"{what}: ALIGN {align:#05x} not LOCKED at READY")
    record.check(align & 0xF == expected, f"{what}: ALIGN offset {align & 0xF}, expected "
                 f"{expected} (lane offset {bench.lane.offset}, pairing {bench.pairing})")

    bench.lane.payload = PayloadChecker()
    checker = await bench.payload_run(PAYLOAD_CLOCKS)
    record.check(checker.received >= PAYLOAD_CLOCKS // 2,
                 f"{what}: {checker.received} payload words in {PAYLOAD_CLOCKS} core clocks")
    record.check(not checker.misses, f"{what}: {len(checker.misses)} payload words out of "
                 f"order, first: {checker.misses[:1]}")
    record.notes.setdefault("alignment", []).append(
        {"align": align & 0xF, "locked": bool(align >> 8 & 1), "words": checker.received,
         "out_of_order": len(checker.misses), "lane_offset": bench.lane.offset,
         "pairing": bench.pairing})

    if params is not None:
        check_trims(bench, record, params, codes, what)
    return codes


def check_trims(bench, record, params, codes, what):
    """Each calibration's kept trim against the codes the model's slicer can give, with the
    model's own trim shift at the Vref code of that calibration."""
    decider = bench.lane.decider
    volts = params["vref"]["volts"]
    noise = params["noise_rms"]
    ends = bench.lane.cal_ends
    for k in range(2):
        kept = [(trim, vref) for slicer, trim, vref in ends if slicer == k]
        if not record.check(len(kept) == 2, f"{what}: slicer {k} calibrated {len(kept)} times, "
                            f"expected 2"):
            continue
        kept[1] = (codes[f"trim{k}"], kept[1][1])
        for n, (trim, vref) in enumerate(kept, 1):
            shifts = [decider.trim_shift(k, c, volts[vref]) for c in range(32)]
            likely, allowed = expected_trim(params["slicer"][k]["offset"], shifts, noise)
            record.check(trim in allowed,
                         f"{what}: calibration {n} of slicer {k} at Vref {vref} kept trim {trim},"
                         f" the model implies {likely} "
                         f"(allowed {sorted(c for c in allowed if c is not None)})")


async def wait_reset_acked(bench, limit_clocks=2_000):
    """Until the TX end's RESET frame is acknowledged, so the RX end has restarted on it."""
    waited = 0
    while waited < limit_clocks:
        if not (await bench.tx_read("STATUS")) >> 2 & 1:
            return True
        await Timer(50 * CORE_NS, "ns")
        waited += 53
    return False


async def start_case(dut, record, params_file, seed, offset=0, stuck=None, change=None,
                     channel=None, settings=FAST_SCAN, pairing=0):
    link, params = link_for(params_file, channel, change)
    bench = Bench(dut)
    await bench.start(link, seed, offset=offset, stuck=stuck, settings=settings, pairing=pairing)
    record.check(await wait_reset_acked(bench), "the TX end's RESET frame was not acknowledged")
    return bench, link, params


# ---- RESET TEST ----
TX_OUTPUTS = ["word", "payload_take", "xt_sgn", "xt_mag", "pden", "phase", "tx_sb_out",
              "tx_prdata", "tx_pready", "tx_pslverr"]
RX_OUTPUTS = ["rx_word", "rx_valid", "vref_code", "trim0", "trim1", "cal0", "cal1", "ready",
              "error", "rx_sb_out", "rx_prdata", "rx_pready", "rx_pslverr"]


@cocotb.test()
async def reset_outputs(dut):
    """Runs first, before any case has driven the ends: every output known after reset."""
    bench = Bench(dut)
    bench.idle_drives()
    await Timer(3 * CORE_NS, "ns")
    dut.tx_rst_n.value = 0
    dut.rx_rst_n.value = 0
    await Timer(6 * CORE_NS, "ns")
    held = {name: str(getattr(dut, name).value) for name in TX_OUTPUTS + RX_OUTPUTS}
    dut.tx_rst_n.value = 1
    dut.rx_rst_n.value = 1
    await Timer(6 * CORE_NS, "ns")
    released = {name: str(getattr(dut, name).value) for name in TX_OUTPUTS + RX_OUTPUTS}
    unknown = sorted(set(unknown_outputs(held)) | set(unknown_outputs(released)))
    with open(os.environ["LOGIC_UNKNOWN"], "w") as out:
        json.dump({"checked": len(held), "unknown": unknown,
                   "held": held, "released": released}, out)


# ---- CALIBRATION THAT CAN'T SUCCEED ----
async def cal_fail(dut, name, code, change=None, stuck=None):
    record = Record(name)
    typ = model.load_params(params_path("typ"))
    change = {key: value(typ) for key, value in (change or {}).items()}
    bench, _, _ = await start_case(dut, record, params_path("typ"), 21, change=change,
                                   stuck=stuck)
    outcome = await bench.wait_done(SHORT_CLOCKS)
    if record.check(outcome == "error", f"ended in {outcome}, expected CAL_FAIL"):
        await check_error(bench, record, code, "calibration")
    bench.stop_lane()
    record.write()


@cocotb.test()
async def cal_fail_offset_high(dut):
    """Slicer 0 offset above the trim range: no code reaches 8 ones."""
    await cal_fail(dut, "cal_fail_offset_high", 0x30,
                   change={"slicer.0.offset": lambda p: 0.015 - p["slicer"][0]["trim_cal"][31]})


@cocotb.test()
async def cal_fail_offset_low(dut):
    """Slicer 1 offset below the trim range: code 0 already gives ones."""
    await cal_fail(dut, "cal_fail_offset_low", 0x31,
                   change={"slicer.1.offset": lambda p: -0.015 - p["slicer"][1]["trim_cal"][0]})


@cocotb.test()
async def cal_fail_stuck_one(dut):
    await cal_fail(dut, "cal_fail_stuck_one", 0x30, stuck=(0, 1))


@cocotb.test()
async def cal_fail_stuck_zero(dut):
    await cal_fail(dut, "cal_fail_stuck_zero", 0x31, stuck=(1, 0))


# ---- CLOSED EYE ----
async def no_eye(dut, name, change):
    record = Record(name)
    typ = model.load_params(params_path("typ"))
    change = {key: value(typ) for key, value in change.items()}
    bench, _, _ = await start_case(dut, record, params_path("typ"), 31, change=change)
    outcome = await bench.wait_done(BRING_UP_CLOCKS)
    if record.check(outcome == "error", f"ended in {outcome}, expected NO_EYE"):
        await check_error(bench, record, 0x41, "closed eye")
    bench.stop_lane()
    record.write()


@cocotb.test()
async def no_eye_closed(dut):
    """VREF wandering over most of the swing at the sampling instants: no error-free Vref
    window. Calibration compares VREF with itself and still succeeds."""
    await no_eye(dut, "no_eye_closed", {"vref_ripple_pp": lambda p: 0.6})


@cocotb.test()
async def no_eye_end_code(dut):
    """A Vref ladder squeezed to half its range: the window runs into code 127."""
    await no_eye(dut, "no_eye_end_code",
                 {"vref.volts": lambda p: [0.5 * v for v in p["vref"]["volts"]]})


# ---- BRING-UP AND WORD ALIGNMENT AT EVERY BIT OFFSET ----
# ALIGN reads the lane offset, plus 8 when the RX end pairs bytes across lane ticks, modulo 16.
# Sixteen trainings lock at the 16 ALIGN values, one each, with both pairings, and each is
# followed by payload words: the four that follow a reset in the reset case, the two scan cases
# and these ten, whose corners take turns. The reset case's first training is not counted,
# since its TX reset comes at the rising edge of ready, before any payload.
CORNERS = ("typ", "slow", "fast")
BRING_UP_ALIGNS = (0, 2, 3, 5, 7, 8, 10, 11, 13, 14)
RESET_START_OFFSET = 3
RESET_ALIGNS = (6, 9, 12, 15)
SCAN_ALIGNS = {"strong_coupling": (1, 0), "cancel_widens": (4, 0)}   # ALIGN, pairing
REPEAT_ALIGNS = {"cancel_widens_early": (4, 1)}     # at an ALIGN that another training covers


def lane_offset(align, pairing):
    return (align - 8 * pairing) % 16


def alignment_name(align):
    return f"bring_up_{align:02d}_{CORNERS[BRING_UP_ALIGNS.index(align) % 3]}"


async def bring_up(dut, align):
    n = BRING_UP_ALIGNS.index(align)
    corner = CORNERS[n % 3]
    pairing = n % 2
    offset = lane_offset(align, pairing)
    record = Record(alignment_name(align))
    bench, _, params = await start_case(dut, record, params_path(corner), 100 + align,
                                        offset=offset, pairing=pairing)
    outcome = await bench.wait_done(BRING_UP_CLOCKS)
    codes = await check_ready(bench, record, outcome,
                              f"{corner}, lane offset {offset}, pairing {pairing}", params)
    if codes is not None:
        record.notes["windows"] = await bench.windows()
    bench.stop_lane()
    record.write()


def _bring_up_case(align):
    async def case(dut):
        await bring_up(dut, align)
    case.__name__ = case.__qualname__ = alignment_name(align)
    return cocotb.test()(case)


for _align in BRING_UP_ALIGNS:
    globals()[alignment_name(_align)] = _bring_up_case(_align)


# ---- SIDEBAND ----
@cocotb.test()
async def sideband_corrupt(dut):
    """The first frame each way fails its parity: dropped, sent again, and the sequence goes
    on."""
    record = Record("sideband_corrupt")
    link, _ = link_for(params_path("typ"))
    bench = Bench(dut)
    bench.idle_drives()
    bench.start_lane(link, 41)
    dut.sb_tx_corrupt.value = 1
    dut.sb_rx_corrupt.value = 1
    await bench.reset()
    record.check(await bench.wait_step(2, SHORT_CLOCKS), "the sequence did not reach step 2")
    record.check(int(dut.error.value) == 0, "error raised after a corrupted frame")
    counts = {"rx_drop": await bench.rx_read("SB_DROP"), "rx_retry": await bench.rx_read("SB_RETRY"),
              "tx_drop": await bench.tx_read("SB_DROP"), "tx_retry": await bench.tx_read("SB_RETRY")}
    record.notes.update(counts)
    for name, value in counts.items():
        record.check(value >= 1, f"{name} = {value}, expected at least 1")
    record.check(await bench.tx_read("STICKY") & STICKY_SIDEBAND == 0, "TX end SIDEBAND set")
    bench.stop_lane()
    record.write()


@cocotb.test()
async def sideband_dead(dut):
    """The RX-to-TX wire held idle: neither end hears an ACK."""
    record = Record("sideband_dead")
    link, _ = link_for(params_path("typ"))
    bench = Bench(dut)
    bench.idle_drives()
    bench.start_lane(link, 42)
    dut.sb_rx_dead.value = 1
    await bench.reset()
    outcome = await bench.wait_done(SHORT_CLOCKS)
    if record.check(outcome == "error", f"ended in {outcome}, expected SIDEBAND"):
        await check_error(bench, record, 0x21, "dead sideband")
    await Timer(1_500 * CORE_NS, "ns")
    tx_sticky = await bench.tx_read("STICKY")
    record.check(tx_sticky & STICKY_SIDEBAND, f"TX STICKY {tx_sticky:#05x} lacks SIDEBAND")
    bench.stop_lane()
    record.write()


# ---- TIME-OUT IN EACH STEP ----
# T_STEPn holds log2 of the step's time-out in core clocks.
TIMEOUT_LOG2 = {1: 4, 2: 5, 3: 7, 4: 5, 5: 4, 6: 4}


async def timeout(dut, step):
    record = Record(f"timeout_step{step}")
    bench, _, _ = await start_case(dut, record, params_path("typ"), 50 + step,
                                   settings=SHORT_SCAN)
    # Written while step 1 runs: step 1 then times out at once, a later step when it comes.
    await bench.rx_write(f"T_STEP{step}", TIMEOUT_LOG2[step])
    outcome = await bench.wait_done(BRING_UP_CLOCKS)
    if record.check(outcome == "error", f"ended in {outcome}, expected TIMEOUT"):
        await check_error(bench, record, 0x10 + step, f"step {step} time-out")
    bench.stop_lane()
    record.write()


def _timeout_case(step):
    async def case(dut):
        await timeout(dut, step)
    case.__name__ = case.__qualname__ = f"timeout_step{step}"
    return cocotb.test()(case)


for _step in range(1, 7):
    globals()[f"timeout_step{_step}"] = _timeout_case(_step)


# ---- EACH END RESET ALONE ----
async def reset_one_end(bench, link, end, align, seed):
    """One end reset on a fresh lane that locks at ALIGN align. The lane restarts at another bit
    offset with the reset, as a word boundary that moved with it would, so each training after a
    reset aligns anew. An RX reset releases at the other byte pairing, and a TX reset leaves the
    RX pairing as it was."""
    pairing = 1 - bench.pairing if end == "rx" else bench.pairing
    bench.start_lane(link, seed, offset=lane_offset(align, pairing))
    await bench.reset(ends=(end,), pairing=pairing)
    if end == "rx":
        await bench.configure(SHORT_SCAN)


@cocotb.test()
async def resets(dut):
    """One link through four resets: each end alone after READY, then each end alone during
    the margin scan of a restarted sequence."""
    names = ["reset_tx_after_ready", "reset_rx_after_ready", "reset_tx_during_scan",
             "reset_rx_during_scan"]
    records = [Record(name) for name in names]
    first = Record("resets_start")
    bench, link, _ = await start_case(dut, first, params_path("typ"), 61,
                                      offset=RESET_START_OFFSET, settings=SHORT_SCAN)
    outcome = await bench.wait_done(BRING_UP_CLOCKS)
    ready = outcome == "ready"
    for record in records:
        record.check(ready, f"the link did not reach READY before the reset ({outcome})")
        record.misses += first.misses

    cases = [("tx", False), ("rx", False), ("tx", True), ("rx", True)]
    for record, (end, during), align in zip(records, cases, RESET_ALIGNS):
        if record.misses:
            continue
        if during:
            await bench.rx_write("CTRL", 1)
            if not record.check(await bench.wait_step(3, 20_000, poll_clocks=20),
                                "the restarted sequence did not reach the margin scan"):
                continue
        await reset_one_end(bench, link, end, align, 62 + align)
        before = cocotb.utils.get_sim_time("ns")
        dropped = await bench.wait_not_ready(RESET_FRAME_CLOCKS)
        record.notes["ready_low_after_clocks"] = round(
            (cocotb.utils.get_sim_time("ns") - before) / CORE_NS)
        record.check(dropped, f"ready still high {RESET_FRAME_CLOCKS} core clocks after the "
                     f"{end} reset")
        outcome = await bench.wait_done(BRING_UP_CLOCKS)
        await check_ready(bench, record, outcome, f"after the {end} reset")
    bench.stop_lane()
    for record in records:
        record.write()


async def wait_mid_pass2(bench, limit_clocks=60_000, poll_clocks=20):
    """Until pass 2 of the margin scan walks a later code at a phase other than 0, so that
    the TX end holds a crosstalk code and a training phase."""
    waited = 0
    while waited < limit_clocks:
        status = await bench.rx_read("STATUS")
        if status & 7 == 3 and status >> 4 & 3 == 2:
            if await bench.rx_read("XT_CODE") and await bench.rx_read("PHASE"):
                return True
        if int(bench.dut.error.value) == 1:
            return False
        await Timer(poll_clocks * CORE_NS, "ns")
        waited += poll_clocks + 6
    return False


PASS2_ALIGNS = (1, 4)


@cocotb.test()
async def resets_in_pass2(dut):
    """Each end reset alone in pass 2 of the scan, while the TX end holds a later code and a
    training phase: the TX end from the first sequence, then the RX end from the restarted
    one."""
    names = ["reset_tx_during_pass2", "reset_rx_during_pass2"]
    records = [Record(name) for name in names]
    first = Record("resets_in_pass2_start")
    bench, link, _ = await start_case(dut, first, params_path("typ"), 65, settings=SHORT_SCAN)
    for record in records:
        record.misses += first.misses
    for record, end, align in zip(records, ("tx", "rx"), PASS2_ALIGNS):
        if record.misses:
            continue
        if not record.check(await wait_mid_pass2(bench),
                            "the sequence did not reach a later code of pass 2"):
            continue
        record.notes["xt_code_at_reset"] = await bench.rx_read("XT_CODE")
        record.notes["phase_at_reset"] = signed7(await bench.rx_read("PHASE"))
        await reset_one_end(bench, link, end, align, 66 + align)
        if end == "tx":
            record.check(await wait_reset_acked(bench), "the TX end's RESET frame was not "
                         "acknowledged")
        outcome = await bench.wait_done(BRING_UP_CLOCKS)
        codes = await check_ready(bench, record, outcome, f"after the {end} reset in pass 2")
        if codes is not None and end == "tx":
            await bench.rx_write("CTRL", 1)
    bench.stop_lane()
    for record in records:
        record.write()


# ---- THE SCAN'S CODE AGAINST THE MODEL'S ----
# Codes whose windows differ by less than a phase step tie in the model, but 8 words a point
# let one of them pass an extra point by chance; the reset count of 64 words is used instead.
MODEL_SCAN = {**FAST_SCAN, "W_SCAN": 64}


def model_margins(link):
    """Each code's margin at phase 0 in the model, in phase steps: the smaller side of its 1e-12
    eye at the real sampling instants, worst slicer, on the coarse eye."""
    margins = {}
    for sgn in (0, 1):
        for mag in range(model.CODES):
            if sgn == 0 and mag == 0:
                continue
            margins[(sgn, mag)] = link.eye(sgn, mag, fast=True).margin * model.PHASE_STEPS
    margins[(0, 0)] = margins[(1, 0)]
    return margins


async def scan_against_model(dut, name, params_file, channel, seed):
    """The scan ranks by the margin at phase 0 and resolves whole phase steps, so its code must
    come within a step of the model's best margin and gain a step over code 0."""
    record = Record(name)
    align, pairing = {**SCAN_ALIGNS, **REPEAT_ALIGNS}[name]
    bench, link, _ = await start_case(dut, record, params_file, seed,
                                      offset=lane_offset(align, pairing), pairing=pairing,
                                      channel=str(channel), settings=MODEL_SCAN)
    outcome = await bench.wait_done(BRING_UP_CLOCKS)
    codes = await check_ready(bench, record, outcome, name.replace("_", " "))
    if codes is not None:
        chosen = (codes["xt_sgn"], codes["xt_mag"])
        margins = model_margins(link)
        best = max(margins, key=lambda code: (margins[code], code[0], -code[1]))
        record.notes["model_best"] = list(best)
        record.notes["model_margins"] = {f"{s}:{m}": round(v, 2) for (s, m), v in margins.items()}
        record.notes["windows"] = await bench.windows()
        record.check(margins[chosen] >= margins[best] - 1.0,
                     f"scan chose SGN {chosen[0]} MAG {chosen[1]}, {margins[chosen]:.2f} steps at "
                     f"phase 0 in the model, more than a step under SGN {best[0]} MAG {best[1]} "
                     f"({margins[best]:.2f})")
        record.check(margins[chosen] >= margins[(1, 0)] + 1.0,
                     f"scan chose SGN {chosen[0]} MAG {chosen[1]}, {margins[chosen]:.2f} steps at "
                     f"phase 0 in the model, under a step more than code 0 ({margins[(1, 0)]:.2f})")
    bench.stop_lane()
    record.write()


@cocotb.test()
async def strong_coupling(dut):
    """No code gains a phase step of margin at phase 0 on this channel, so the scan's codes tie
    (a listed miss)."""
    await scan_against_model(dut, "strong_coupling", params_path("typ"), STRONG_CHANNEL, 71)


@cocotb.test()
async def cancel_widens(dut):
    """A test transmitter and channel on which the model's best code widens the eye by more
    than a phase step, on its left side (a listed miss: the right side sets the margin at phase
    0 for every code)."""
    await scan_against_model(dut, "cancel_widens", CANCEL_PARAMS, CANCEL_CHANNEL, 73)


@cocotb.test()
async def cancel_widens_early(dut):
    """The same transmitter and channel sampled 6 phase steps earlier, so that the side the code
    widens sets the margin at phase 0."""
    await scan_against_model(dut, "cancel_widens_early", CANCEL_EARLY_PARAMS, CANCEL_CHANNEL, 74)


# ---- ZERO RUNS IN THE PRBS CHECK ----
@cocotb.test()
async def prbs_stuck_in_check(dut):
    """The lane sticks at 0 as step 6 starts: the check counts the zero run and stops."""
    record = Record("prbs_stuck_in_check")
    bench, _, _ = await start_case(dut, record, params_path("typ"), 81, settings=SHORT_SCAN)
    step = dut.rx.step
    end = cocotb.utils.get_sim_time("ns") + BRING_UP_CLOCKS * CORE_NS
    while int(step.value) not in (0, 6):
        left = end - cocotb.utils.get_sim_time("ns")
        if left <= 0:
            break
        await First(step.value_change, Timer(left, "ns"))
    if record.check(int(step.value) == 6, f"step {int(step.value)} instead of 6"):
        bench.lane.decider.stuck[0] = 0
        bench.lane.decider.stuck[1] = 0
        outcome = await bench.wait_done(SHORT_CLOCKS)
        if record.check(outcome == "error", f"ended in {outcome}, expected CHECK"):
            await check_error(bench, record, 0x56, "lane stuck at 0 in the check")
            count = await bench.rx_read("ERR_COUNT")
            record.notes["err_count"] = count
            record.check(count > 0, "ERR_COUNT 0 with the lane stuck at 0")
    bench.stop_lane()
    record.write()


@cocotb.test()
async def prbs_stuck_from_start(dut):
    """Both slicers read 0 from reset: slicer 0's calibration never sees a one."""
    record = Record("prbs_stuck_from_start")
    link, _ = link_for(params_path("typ"))
    bench = Bench(dut)
    bench.idle_drives()
    lane = bench.start_lane(link, 82)
    lane.decider.stuck[0] = 0
    lane.decider.stuck[1] = 0
    await bench.reset()
    await bench.configure(FAST_SCAN)
    outcome = await bench.wait_done(SHORT_CLOCKS)
    if record.check(outcome == "error", f"ended in {outcome}, expected CAL_FAIL"):
        await check_error(bench, record, 0x30, "lane stuck at 0 from reset")
    bench.stop_lane()
    record.write()


@cocotb.test()
async def narrow_eye_beside_zeros(dut):
    """The Vref ladder stretched eightfold about VREF_CAL: the true eye spans about 11 codes,
    and every code above the ones reads all zeros, a run of 70 codes that the recurrence alone
    would pass."""
    record = Record("narrow_eye_beside_zeros")
    typ = model.load_params(params_path("typ"))
    volts = typ["vref"]["volts"]
    centre = volts[48]
    stretched = [centre + 8.0 * (v - centre) for v in volts]
    bench, link, params = await start_case(dut, record, params_path("typ"), 83,
                                           change={"vref.volts": stretched}, settings=SHORT_SCAN)
    outcome = await bench.wait_done(BRING_UP_CLOCKS)
    codes = await check_ready(bench, record, outcome, "narrow eye", params)
    if codes is not None:
        windows = await bench.windows()
        record.notes["windows"] = windows
        zeros = min(c for c in range(128) if stretched[c] > link.level_high)
        record.notes["first_zero_code"] = zeros
        for name in ("vref_pass1", "vref_final"):
            start, width = windows[name]["start"], windows[name]["width"]
            record.check(8 <= width <= 12, f"{name} window {width} codes wide, expected 8 to 12")
            record.check(start + width <= zeros, f"{name} window {start}..{start + width - 1} "
                         f"reaches the all-zero codes from {zeros}")
        record.check(link.level_low < stretched[codes["vref_code"]] < link.level_high,
                     f"Vref code {codes['vref_code']} outside the eye")
    bench.stop_lane()
    record.write()


# ---- THE MARGIN AT PHASE 0 RANKS FIRST ----
class PhaseMap:
    """The lane's decider with its training phase remapped by code: every code sees phase steps
    three times coarser, and OFF_CENTRE sees them shifted, so its window is the widest but ends
    a few steps after phase 0."""

    OFF_CENTRE = (0, 3)

    def __init__(self, decider):
        self.decider = decider

    def __getattr__(self, name):
        return getattr(self.decider, name)

    def mapped(self, sgn, mag, phase):
        mapped = phase + 26 if (sgn, mag) == self.OFF_CENTRE else 3 * phase
        return max(-32, min(32, mapped))

    def decide(self, bits, sgn, mag, phase, *args, **kwargs):
        return self.decider.decide(bits, sgn, mag, self.mapped(sgn, mag, phase), *args, **kwargs)

    def decide_array(self, bits, sgn, mag, phase, *args, **kwargs):
        return self.decider.decide_array(bits, sgn, mag, self.mapped(sgn, mag, phase), *args,
                                         **kwargs)


SCAN_ALONE_CLOCKS = 40_000


@cocotb.test()
async def off_centre_window(dut):
    """One code's window is the widest, but its margin at phase 0 is the smallest: the scan
    takes a code with the larger margin. Each code's own window comes from a scan of that code
    alone; every code but OFF_CENTRE sees the same phase map, so the chosen code stands for
    them."""
    record = Record("off_centre_window")
    bench, _, params = await start_case(dut, record, params_path("typ"), 84)
    bench.lane.decider = PhaseMap(bench.lane.decider)
    outcome = await bench.wait_done(BRING_UP_CLOCKS)
    codes = await check_ready(bench, record, outcome, "off-centre window", params)
    if codes is not None:
        windows = await bench.windows()
        record.notes["windows"] = windows
        chosen = (codes["xt_sgn"], codes["xt_mag"])
        off = "{}:{}".format(*PhaseMap.OFF_CENTRE)
        record.check(chosen != PhaseMap.OFF_CENTRE, f"the scan chose the off-centre code {off}")
        phase = windows["phase_win"]
        record.check(min(-phase["left"], phase["right"]) >= 8,
                     f"winning window {phase['left']}..{phase['right']} has under 8 steps "
                     f"a side at phase 0")
        alone = {}
        for code in (PhaseMap.OFF_CENTRE, chosen):
            ending, window = await bench.scan_alone(16 * code[0] + code[1], SCAN_ALONE_CLOCKS)
            alone["{}:{}".format(*code)] = {"outcome": ending, **window}
        record.notes["scanned_alone"] = alone
        chosen_name = "{}:{}".format(*chosen)
        record.check(alone[off]["width"] > alone[chosen_name]["width"],
                     f"code {off} alone is {alone[off]['width']} steps wide, not wider than the "
                     f"chosen code {chosen_name} alone ({alone[chosen_name]['width']})")
        record.check(alone[off]["margin"] < alone[chosen_name]["margin"],
                     f"code {off} alone has a margin of {alone[off]['margin']} steps, not under "
                     f"the chosen code's {alone[chosen_name]['margin']}")
    bench.stop_lane()
    record.write()


# ---- MIN_SIDE AGAINST THE SAMPLING PLACEMENT ----
PHASE_STEPS = 64
EYE_WIDTH_UI = 0.55           # the row's smallest eye
# Sampling instant late of the eye centre at ss, 1.14 V, -40 C: slicer 1 in the blocks bench at
# ss_cold on commit a5cede3 (model from block runs on the extracted slicer)
LATE_PLACEMENT_UI = 0.196


class PlacedWindow:
    """The lane's decider with an error-free window of EYE_WIDTH_UI whose centre lies
    `placement` UI before phase 0: inside it the decisions are those of phase 0, outside those
    of the bit boundary."""

    def __init__(self, decider, placement):
        self.decider = decider
        centre = -placement * PHASE_STEPS
        half = EYE_WIDTH_UI * PHASE_STEPS / 2
        self.low, self.high = centre - half, centre + half

    def __getattr__(self, name):
        return getattr(self.decider, name)

    def mapped(self, phase):
        if self.low <= phase <= self.high:
            return 0
        return 32 if phase > self.high else -32

    def decide(self, bits, sgn, mag, phase, *args, **kwargs):
        return self.decider.decide(bits, sgn, mag, self.mapped(phase), *args, **kwargs)

    def decide_array(self, bits, sgn, mag, phase, *args, **kwargs):
        return self.decider.decide_array(bits, sgn, mag, self.mapped(phase), *args, **kwargs)


async def placed_window(dut, name, placement, seed):
    record = Record(name)
    bench, _, params = await start_case(dut, record, params_path("typ"), seed)
    window = PlacedWindow(bench.lane.decider, placement)
    bench.lane.decider = window
    right = int(window.high // 1)
    record.notes.update(placement_ui=placement, window_steps=[window.low, window.high])
    outcome = await bench.wait_done(BRING_UP_CLOCKS)
    return record, bench, params, outcome, right


@cocotb.test()
async def min_side_placed_late(dut):
    """An error-free window of 0.55 UI placed 0.196 UI late, as at ss, 1.14 V, -40 C: 5 steps
    on its late side, which MIN_SIDE's default of 5 accepts."""
    record, bench, params, outcome, right = await placed_window(
        dut, "min_side_placed_late", LATE_PLACEMENT_UI, 91)
    codes = await check_ready(bench, record, outcome, "window placed 0.196 UI late", params)
    if codes is not None:
        phase = (await bench.windows())["phase_win"]
        record.notes["phase_win"] = phase
        record.check(phase["right"] == right and phase["margin"] == right,
                     f"winning window {phase['left']}..{phase['right']}, margin "
                     f"{phase['margin']}, expected a right edge and margin of {right}")
    bench.stop_lane()
    record.write()


@cocotb.test()
async def min_side_two_steps_past(dut):
    """The same window two phase steps later (0.227 UI, two steps past the 0.197 UI that
    MIN_SIDE accepts): 3 steps on its late side, so the scan ends in NO_EYE."""
    record, bench, _, outcome, right = await placed_window(
        dut, "min_side_two_steps_past", LATE_PLACEMENT_UI + 2 / PHASE_STEPS, 92)
    if record.check(outcome == "error", f"ended in {outcome}, expected NO_EYE"):
        await check_error(bench, record, 0x44, "window two steps past MIN_SIDE")
        phase = (await bench.windows())["phase_win"]
        record.notes["phase_win"] = phase
        record.check(phase["margin"] == right,
                     f"winning margin {phase['margin']}, expected {right}")
    bench.stop_lane()
    record.write()


# ---- SCAN SETTINGS OUT OF RANGE ----
STICKY_RANGE = 1 << 8


async def refused(bench, record, name, value, kept):
    await bench.rx_write(name, value)
    now = await bench.rx_read(name)
    sticky = await bench.rx_read("STICKY")
    record.check(now == kept, f"{name} reads {now} after a write of {value}, expected {kept}")
    record.check(sticky & STICKY_RANGE, f"STICKY {sticky:#05x} lacks RANGE after {name} {value}")
    await bench.rx_write("STICKY", STICKY_RANGE)


async def taken(bench, record, name, value):
    await bench.rx_write(name, value)
    now = await bench.rx_read(name)
    sticky = await bench.rx_read("STICKY")
    record.check(now == value, f"{name} reads {now} after a write of {value}")
    record.check(sticky & STICKY_RANGE == 0, f"STICKY {sticky:#05x} has RANGE after {name} {value}")


async def tx_refused(bench, record, name, value, kept):
    await bench.tx_write(name, value)
    now = await bench.tx_read(name)
    sticky = await bench.tx_read("STICKY")
    record.check(now == kept, f"TX {name} reads {now} after a write of {value}, expected {kept}")
    record.check(sticky & STICKY_RANGE, f"TX STICKY {sticky:#05x} lacks RANGE after {name} "
                 f"{value}")
    await bench.tx_write("STICKY", STICKY_RANGE)


T_ACK_MIN = 64                # a 60-clock ACK frame and the synchronisers


@cocotb.test()
async def scan_settings_range(dut):
    """Settings outside their ranges are refused with RANGE: W_SCAN above 4096 words, for
    which step 3 could outlast the largest step time-out, MIN_SIDE outside 1 to 32 steps,
    T_ACK under one sideband round trip at either end, a step time-out above 2^24 core clocks
    and a SCAN_CODES whose first code is after its last."""
    record = Record("scan_settings_range")
    bench, _, _ = await start_case(dut, record, params_path("typ"), 86)
    await refused(bench, record, "W_SCAN", 4097, FAST_SCAN["W_SCAN"])
    await refused(bench, record, "W_SCAN", 65535, FAST_SCAN["W_SCAN"])
    await refused(bench, record, "W_SCAN", 0, FAST_SCAN["W_SCAN"])
    await taken(bench, record, "W_SCAN", 4096)
    record.check(await bench.rx_read("MIN_SIDE") == 5, "MIN_SIDE does not reset to 5")
    await refused(bench, record, "MIN_SIDE", 33, 5)
    await refused(bench, record, "MIN_SIDE", 0, 5)
    await taken(bench, record, "MIN_SIDE", 32)
    await refused(bench, record, "T_ACK", T_ACK_MIN - 1, 256)
    await refused(bench, record, "T_ACK", 1, 256)
    await tx_refused(bench, record, "T_ACK", T_ACK_MIN - 1, 256)
    await taken(bench, record, "T_ACK", T_ACK_MIN)
    await bench.rx_write("T_ACK", 256)
    await refused(bench, record, "T_STEP3", 25, 22)
    await taken(bench, record, "T_STEP3", 24)
    await refused(bench, record, "SCAN_CODES", 3 << 8 | 5, 31 << 8)
    await refused(bench, record, "SCAN_CODES", 32 << 8, 31 << 8)
    await taken(bench, record, "SCAN_CODES", 7 << 8 | 7)
    bench.stop_lane()
    record.write()
