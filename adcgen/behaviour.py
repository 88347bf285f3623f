"""Behavioural model of the adc8 chain: stage ratios to codes, transitions and linearity."""

import math
import numbers
from dataclasses import dataclass, field

import numpy as np

from .sizing import X1_STAGE

IREF = 25.6e-6
INPUT_OFFSET = 50e-9
STAGES = 8
MISSING_WIDTH = 0.1


@dataclass(frozen=True)
class Stage:
    """One bit cell, its ratios relative to Iref.

    copy_a, copy_b, reference and offset are a(k), c(k), R(k) and o(k) of the error model. The
    bit is 1 when copy_a r - reference > offset, and the residue is then copy_a r - reference,
    otherwise copy_b r.
    """

    copy_a: float = 2.0
    copy_b: float = 2.0
    reference: float = 1.0
    offset: float = 0.0


@dataclass(frozen=True)
class Chain:
    """Stages 1 to N, with the half-LSB offset added to the input of stage 1."""

    stages: tuple
    input_offset: float = INPUT_OFFSET
    iref: float = IREF

    def __post_init__(self):
        object.__setattr__(self, "stages", tuple(self.stages))
        check_chain(self)

    @property
    def bits(self):
        return len(self.stages)


@dataclass(frozen=True)
class Linearity:
    """DNL and INL in units of the mean code width, lsb, which is in amperes.

    dnl[c - 1] belongs to code c, for the codes 1 to 2^N - 2 that have two transitions. inl[c - 1]
    is the distance of the transition into code c from the endpoint line, for codes 1 to 2^N - 1.
    """

    lsb: float
    dnl: np.ndarray = field(repr=False)
    inl: np.ndarray = field(repr=False)
    worst_dnl: float
    worst_dnl_code: int
    worst_inl: float
    worst_inl_code: int
    missing: tuple


def ideal_chain(bits=STAGES, input_offset=INPUT_OFFSET, iref=IREF):
    """The paper's chain, every stage x2."""
    return Chain(tuple(Stage() for _ in range(bits)), input_offset, iref)


def design_chain(bits=STAGES, x1_stage=X1_STAGE, input_offset=INPUT_OFFSET, iref=IREF):
    """adc8's chain: the x1 stage compares with Iref / 2 and passes r - b Iref / 2, and every stage
    behind it works on half of Iref."""
    stages = []
    for index in range(1, bits + 1):
        if index == x1_stage:
            stages.append(Stage(copy_a=1.0, copy_b=1.0, reference=0.5))
        else:
            stages.append(Stage(reference=0.5 if index > x1_stage else 1.0))
    return Chain(tuple(stages), input_offset, iref)


def perturbed(chain, stage, **ratios):
    """The chain with stage `stage` (counted from 1) given new ratios."""
    if not 1 <= stage <= chain.bits:
        raise ValueError(f"stage {stage} is outside 1 to {chain.bits}")
    stages = list(chain.stages)
    stages[stage - 1] = Stage(**{**vars(stages[stage - 1]), **ratios})
    return Chain(tuple(stages), chain.input_offset, chain.iref)


# Input checks

def check_chain(chain):
    """Reject a chain the model cannot convert.

    The transfer is monotonic when every copy gain is positive, whatever the references and
    offsets, so the transitions below are exact only for such chains. A reference at or below
    zero has no full scale.
    """
    if not chain.stages:
        raise ValueError("the chain has no stages")
    for number, stage in enumerate(chain.stages, start=1):
        if not isinstance(stage, Stage):
            raise ValueError(f"stage {number} is {stage!r}, not a Stage")
        for name, value in vars(stage).items():
            if not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise ValueError(f"stage {number}: {name} is {value!r}, not a finite number")
        if stage.copy_a <= 0 or stage.copy_b <= 0:
            raise ValueError(f"stage {number}: copy gains must be positive, got copy_a = "
                             f"{stage.copy_a}, copy_b = {stage.copy_b}, or the transfer is not monotonic")
        if stage.reference <= 0:
            raise ValueError(f"stage {number}: reference must be positive, got {stage.reference}")
    if not math.isfinite(chain.input_offset):
        raise ValueError(f"input offset is {chain.input_offset!r}, not a finite number")
    if not (math.isfinite(chain.iref) and chain.iref > 0):
        raise ValueError(f"Iref must be a positive current, got {chain.iref!r}")


def ratio_arrays(chain):
    """a, c, R and o of the chain as arrays of shape (1, N)."""
    rows = [[getattr(stage, name) for stage in chain.stages]
            for name in ("copy_a", "copy_b", "reference", "offset")]
    return tuple(np.array([row], dtype=float) for row in rows)


def check_ratios(copy_a, copy_b, reference, offset):
    arrays = [np.asarray(value, dtype=float) for value in (copy_a, copy_b, reference, offset)]
    shape = arrays[0].shape
    if len(shape) != 2 or shape[1] == 0 or any(array.shape != shape for array in arrays):
        raise ValueError(f"ratios must be four arrays of one shape (chains, stages), got "
                         f"{[array.shape for array in arrays]}")
    if not all(np.isfinite(array).all() for array in arrays):
        raise ValueError("a stage ratio is not a finite number")
    if (arrays[0] <= 0).any() or (arrays[1] <= 0).any():
        raise ValueError("copy gains must be positive, or the transfer is not monotonic")
    if (arrays[2] <= 0).any():
        raise ValueError("references must be positive")
    return arrays


# Conversion

def code(chain, current_a):
    """Output code of an input current in amperes, a scalar or an array."""
    current = np.asarray(current_a, dtype=float)
    if not np.isfinite(current).all():
        raise ValueError("the input current is not a finite number")

    residue = (current + chain.input_offset) / chain.iref
    result = np.zeros(current.shape, dtype=np.int64)
    for stage in chain.stages:
        bit = stage.copy_a * residue - stage.reference > stage.offset
        result = 2 * result + bit
        residue = np.where(bit, stage.copy_a * residue - stage.reference, stage.copy_b * residue)
    return int(result) if result.ndim == 0 else result


def batch_transitions(copy_a, copy_b, reference, offset, input_offset=INPUT_OFFSET, iref=IREF):
    """Transitions of many chains at once, each row one chain, in amperes.

    Column c - 1 holds the input above which the code is at least c. Stage k reaches code c below
    its carry when its input passes T(c) / c(k), where T is the transition of the stages behind,
    and above its carry when a(k) r - R(k) passes it. The threshold (R(k) + o(k)) / a(k) bounds
    both. The recursion runs from stage N back to stage 1 and is exact for the piecewise-linear
    model, so a missing code shows as two equal transitions. The model has no input range, so a
    transition may lie below 0 or above 30 uA where the bench's search would not reach it.
    """
    copy_a, copy_b, reference, offset = check_ratios(copy_a, copy_b, reference, offset)

    behind = np.empty((copy_a.shape[0], 0))
    for index in range(copy_a.shape[1] - 1, -1, -1):
        threshold = ((reference[:, index] + offset[:, index]) / copy_a[:, index])[:, None]
        below = np.minimum(threshold, behind / copy_b[:, index, None])
        above = np.maximum(threshold, (behind + reference[:, index, None]) / copy_a[:, index, None])
        behind = np.concatenate([below, threshold, above], axis=1)

    return behind * iref - input_offset


def transitions(chain):
    """All 2^N - 1 transitions of the chain in amperes, index c - 1 for the step into code c."""
    return batch_transitions(*ratio_arrays(chain), chain.input_offset, chain.iref)[0]


# Linearity

def check_transitions(values):
    values = np.asarray(values, dtype=float)
    count = values.shape[-1] if values.ndim else 0
    if values.ndim not in (1, 2) or count < 3 or (count + 1) & count:
        raise ValueError(f"expected 2^N - 1 transitions with N of at least 2, got shape {values.shape}")
    if not np.isfinite(values).all():
        raise ValueError("a transition is not a finite number")
    if (np.diff(values, axis=-1) < 0).any():
        raise ValueError("the transitions fall with the code, so the transfer is not monotonic")
    if (values[..., -1] <= values[..., 0]).any():
        raise ValueError("the first and last transitions coincide, so there is no code width")
    return values


def mean_width(values):
    return (values[..., -1] - values[..., 0]) / (values.shape[-1] - 1)


def dnl_of(values):
    """DNL of codes 1 to 2^N - 2 along the last axis."""
    return np.diff(values, axis=-1) / mean_width(values)[..., None] - 1


def worst_dnl(values):
    """Worst |DNL| of each row, for one chain or a batch."""
    return np.abs(dnl_of(check_transitions(values))).max(axis=-1)


def linearity(values):
    values = check_transitions(values)
    if values.ndim != 1:
        raise ValueError("linearity takes the transitions of one chain")

    lsb = mean_width(values)
    dnl = dnl_of(values)
    codes = np.arange(values.size)
    inl = (values - values[0]) / lsb - codes

    worst_dnl_index = int(np.argmax(np.abs(dnl)))
    worst_inl_index = int(np.argmax(np.abs(inl)))
    missing = tuple(int(index) + 1 for index in np.flatnonzero(dnl + 1 < MISSING_WIDTH))
    return Linearity(
        lsb=float(lsb),
        dnl=dnl,
        inl=inl,
        worst_dnl=float(abs(dnl[worst_dnl_index])),
        worst_dnl_code=worst_dnl_index + 1,
        worst_inl=float(abs(inl[worst_inl_index])),
        worst_inl_code=worst_inl_index + 1,
        missing=missing,
    )


# Carry formula

def full_scale(chain):
    """F(k) of stages k to N relative to Iref, index k - 1."""
    last = chain.stages[-1]
    scale = [2 * last.reference / last.copy_a]
    for stage in reversed(chain.stages[:-1]):
        scale.insert(0, (stage.reference + scale[0]) / stage.copy_a)
    return np.array(scale)


def carry_errors(chain):
    """Width errors in LSB at the carries of stages 1 to N - 1, below and above, index k - 1.

    Below the carry the stages behind see at most c(k) (R(k) + o(k)) / a(k) against their full
    scale F(k + 1), and above it they start from o(k). The LSB is that of the stages behind.
    """
    scale = full_scale(chain)
    below, above = [], []
    for index, stage in enumerate(chain.stages[:-1]):
        weight = 2 ** (chain.bits - index - 1)
        behind = scale[index + 1]
        below.append(weight * (stage.copy_b / stage.copy_a * (stage.reference + stage.offset) / behind - 1))
        above.append(weight * stage.offset / behind)
    return np.array(below), np.array(above)
