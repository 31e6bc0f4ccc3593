from __future__ import annotations

import numpy as np

KEYS = ("victim", "left", "right", "history", "first_slicer", "instants", "eye_height", "codes")


class AgreementError(ValueError):
    pass


def check_record(record: dict) -> dict:
    if not isinstance(record, dict):
        raise AgreementError("the lane's agreement record must be a mapping")
    missing = [k for k in KEYS if k not in record]
    if missing:
        raise AgreementError(f"agreement record lacks {', '.join(missing)}")
    n = len(record["victim"])
    if len(record["left"]) != n or len(record["right"]) != n:
        raise AgreementError("victim and aggressor bit lists differ in length")
    history = int(record["history"])
    if not 0 <= history < n - 2:
        raise AgreementError(f"history {history} leaves no judged bits of {n}")
    if record["first_slicer"] not in (0, 1):
        raise AgreementError("first_slicer must be 0 or 1")
    if len(record["instants"]) != 2 or not np.all(np.isfinite(record["instants"])):
        raise AgreementError("instants must be two finite values, one per slicer")
    height = float(record["eye_height"])
    if not np.isfinite(height) or height <= 0:
        raise AgreementError(f"the transistor eye height {height} is not an open eye")
    return record


def bit_instants(record: dict, per_slicer) -> np.ndarray:
    """Each bit's sampling instant in its UI: the first judged bit goes to first_slicer and the
    slicers alternate from there, back into the history bits too."""
    n = len(record["victim"])
    j = np.arange(n) - int(record["history"])
    slicer = (int(record["first_slicer"]) + j) % 2
    return np.asarray(per_slicer, float)[slicer]


def agreement(link, record: dict, per_slicer=None) -> tuple[float, float]:
    """The model's noiseless eye height of the lane's exact bits, and its distance from the
    transistor eye in % of the latter. per_slicer defaults to the model's own instants."""
    record = check_record(record)
    if per_slicer is None:
        per_slicer = link.params["timing"]["sample"]
    codes = record["codes"]
    model_height = link.noiseless_height(record["victim"], record["left"], record["right"],
                                         int(codes["xt_sgn"]), int(codes["xt_mag"]),
                                         bit_instants(record, per_slicer),
                                         skip=int(record["history"]))
    lane_height = float(record["eye_height"])
    return model_height, abs(model_height - lane_height) / lane_height * 100.0
