"""Phase margins of the mirror loops from their closed-loop poles, and of the buffer loops."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from column_tally import bench, measure  # noqa: E402

RESIDUAL = 0.001
MAX_ORDER = 12
ITERATIONS = 25
FLOOR = 0.01
MIN_WEIGHT = 0.01
MIN_POINTS = 20
MAX_DAMPING = 5.0

# loop name, response it is read from, and the loop whose pair that response holds in cascade
MIRROR_LOOPS = [("col_1", "outp_col_1", None), ("col_17", "outp_col_17", None),
                ("ref_1", "rblr_rblr_1", None), ("ref_4", "rblr_rblr_4", None),
                ("n_1", "outn_rblr_1", "ref_1"), ("n_4", "outn_rblr_4", "ref_4")]


# rational fit

def check_response(frequency, response):
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise ValueError("the frequencies and the response differ in length")
    if len(frequency) < MIN_POINTS:
        raise ValueError(f"the response has {len(frequency)} points, fewer than {MIN_POINTS}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("the response holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequencies are not positive and rising")
    if np.any(response == 0):
        raise ValueError("the response is exactly 0 somewhere")
    return frequency, response


def fit_band(frequency, response):
    """The points from the lowest frequency until |H| first falls below FLOOR of its value there."""
    low = np.nonzero(np.abs(response) < FLOOR * abs(response[0]))[0]
    end = low[0] if len(low) else len(frequency)
    if end < MIN_POINTS:
        raise ValueError(f"|H| falls below {FLOOR:g} of its start within {end} points, too few to fit")
    return frequency[:end], response[:end]


def _basis(s, poles):
    """Partial fractions of the poles, real-valued per conjugate pair, and the real state matrix of sigma."""
    columns, blocks = [], []
    for pole in poles:
        if pole.imag > 0:
            columns += [1 / (s - pole) + 1 / (s - pole.conjugate()), 1j / (s - pole) - 1j / (s - pole.conjugate())]
            blocks.append(([[pole.real, pole.imag], [-pole.imag, pole.real]], [2, 0]))
        elif pole.imag == 0:
            columns.append(1 / (s - pole.real))
            blocks.append(([[pole.real]], [1]))
    size = len(columns)
    state, entry = np.zeros((size, size)), np.zeros(size)
    row = 0
    for block, weights in blocks:
        width = len(weights)
        state[row:row + width, row:row + width] = block
        entry[row:row + width] = weights
        row += width
    return np.array(columns).T, state, entry


def _paired(roots):
    """Roots with conjugates kept as one member of positive imaginary part and real roots made exactly real."""
    kept = []
    for root in roots:
        if abs(root.imag) <= 1e-9 * abs(root):
            kept.append(complex(root.real, 0))
        elif root.imag > 0:
            kept += [root, root.conjugate()]
    return np.array(kept)


def _least_squares(matrix, target):
    rows = np.vstack([matrix.real, matrix.imag])
    scale = np.linalg.norm(rows, axis=0)
    scale[scale == 0] = 1
    solution, *_ = np.linalg.lstsq(rows / scale, np.concatenate([target.real, target.imag]), rcond=None)
    return solution / scale


def vector_fit(s, response, order):
    """Poles, residues and constant of a rational fit of the given order, weighted for relative error.

    s is normalised to the band's geometric centre, which keeps the least-squares problem conditioned."""
    weight = 1 / np.abs(response)
    low, high = np.abs(s).min(), np.abs(s).max()
    start = [complex(-beta / 100, beta) for beta in np.geomspace(low, high, order // 2)]
    if order % 2:
        start.append(complex(-np.sqrt(low * high), 0))
    poles = _paired(np.array(start + [pole.conjugate() for pole in start if pole.imag]))

    # relocate the poles as the zeros of sigma
    for _ in range(ITERATIONS):
        basis, state, entry = _basis(s, poles)
        matrix = np.hstack([basis, np.ones((len(s), 1)), -response[:, None] * basis]) * weight[:, None]
        solution = _least_squares(matrix, response * weight)
        sigma = solution[basis.shape[1] + 1:]
        roots = np.linalg.eigvals(state - np.outer(entry, sigma))
        if not np.all(np.isfinite(roots)):
            raise ValueError(f"the fit of order {order} gave a pole that is not finite")
        poles = _paired(roots)

    # residues at the final poles
    basis, _, _ = _basis(s, poles)
    solution = _least_squares(np.hstack([basis, np.ones((len(s), 1))]) * weight[:, None], response * weight)
    model = np.hstack([basis, np.ones((len(s), 1))]) @ solution
    residues, column = [], 0
    for pole in poles:
        if pole.imag > 0:
            residues.append(complex(solution[column], -solution[column + 1]))
            column += 2
        elif pole.imag < 0:
            residues.append(residues[-1].conjugate())
        else:
            residues.append(complex(solution[column], 0))
            column += 1
    return poles, np.array(residues), model


def fit(frequency, response, cascade=None):
    """Poles in rad/s and residues of the lowest-order fit that follows the response within RESIDUAL (rms,
    relative) over its band; a response that no order up to MAX_ORDER follows is an error.

    cascade is the pair of a loop ahead of this one in the same response. It is divided out after the band is
    chosen, because the quotient rises with frequency and would hold the band open."""
    frequency, response = fit_band(*check_response(frequency, response))
    if cascade is not None:
        response = without_pair(frequency, response, cascade)
    centre = 2 * np.pi * np.sqrt(frequency[0] * frequency[-1])
    s = 2j * np.pi * frequency / centre
    best = None
    for order in range(2, MAX_ORDER + 1):
        if len(frequency) < 3 * order:
            break
        poles, residues, model = vector_fit(s, response, order)
        error = float(np.sqrt(np.mean(np.abs(model / response - 1) ** 2)))
        if best is None or error < best[0]:
            best = (error, order)
        if error <= RESIDUAL:
            scale = np.max(np.abs(response))
            return {"poles": poles * centre, "residues": residues * centre, "scale": scale, "order": order,
                    "residual": error, "band": (frequency[0], frequency[-1])}
    raise ValueError(f"no fit up to order {MAX_ORDER} follows the response within {RESIDUAL:.1%}; the best, of "
                     f"order {best[1]}, is off by {best[0]:.2%} rms")


def without_pair(frequency, response, pair):
    """The response with the pair's poles divided out, each as (1 - s/p), so its gain at DC is unchanged."""
    s = 2j * np.pi * np.asarray(frequency, float)
    first, second = pair
    return np.asarray(response, complex) * (1 - s / first) * (1 - s / second)


# the loop's pole pair

def weights(found):
    """Each pole's peak share of the response, |residue| / |real part| over the largest |H| of the band."""
    poles, residues = found["poles"], found["residues"]
    return np.abs(residues) / np.maximum(np.abs(poles.real), 1e-12 * np.abs(poles)) / found["scale"]


def loop_pair(found):
    """The closed-loop pair: the two poles of the largest weight when both are real (an overdamped loop), else
    the complex pair of the largest weight. Doublets carry little weight and are passed over."""
    poles, share = found["poles"], weights(found)
    ranked = [n for n in np.argsort(-share, kind="stable") if share[n] >= MIN_WEIGHT]
    if len(ranked) >= 2 and poles[ranked[0]].imag == 0 and poles[ranked[1]].imag == 0:
        return poles[ranked[0]], poles[ranked[1]]
    pairs = [n for n in ranked if poles[n].imag > 0]
    if not pairs:
        raise ValueError("the response is first order, with no complex pair and no second real pole: "
                         + ", ".join(f"{abs(poles[n]) / 2 / np.pi:.3g} Hz" for n in ranked))
    return poles[pairs[0]], poles[pairs[0]].conjugate()


def damping(pair):
    """zeta of s^2 + 2 zeta wn s + wn^2 with the pair as its roots, and wn in rad/s."""
    first, second = pair
    product = (first * second).real
    if product <= 0:
        raise ValueError("the pair holds a pole at the origin or one in each half-plane")
    natural = np.sqrt(product)
    return float(-(first + second).real / (2 * natural)), float(natural)


def margin_of_damping(zeta):
    """Phase margin in degrees of the two-pole loop wn^2 / (s (s + 2 zeta wn)) with that closed-loop damping."""
    return float(np.degrees(np.arctan2(2 * zeta, np.sqrt(np.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2))))


def loop_margin(frequency, response, cascade=None):
    """Phase margin, zeta, natural frequency in Hz and the fit of one loop's closed-loop response.

    cascade is the pair of a loop ahead of this one in the same response, which is divided out first."""
    found = fit(frequency, response, cascade)
    pair = loop_pair(found)
    zeta, natural = damping(pair)
    if zeta > MAX_DAMPING:
        raise ValueError(f"the pair's zeta is {zeta:.3g}, so the response holds no second-order loop")
    return {"margin": margin_of_damping(zeta), "zeta": zeta, "natural": natural / 2 / np.pi, "pair": pair,
            "fit": found}


def mirror_margins(table):
    """{loop name: loop_margin} of the three mirrors from their port responses."""
    (frequency,) = measure.need(table, "frequency")
    found = {}
    for loop, name, ahead in MIRROR_LOOPS:
        (response,) = measure.need(table, name)
        if not np.iscomplexobj(response):
            raise ValueError(f"{name} is not a complex response")
        cascade = found[ahead]["pair"] if ahead else None
        try:
            found[loop] = loop_margin(frequency, response, cascade)
        except ValueError as error:
            raise ValueError(f"loop {loop} from {name}: {error}") from None
    return found


def describe(loop, result):
    found = result["fit"]
    return (f"loop {loop}: pair at {result['natural'] / 1e6:.3g} MHz, zeta {result['zeta']:.3f}, "
            f"{result['margin']:.1f} degrees (fit of order {found['order']}, {found['residual']:.2%} rms over "
            f"{found['band'][0] / 1e3:.3g} kHz to {found['band'][1] / 1e6:.3g} MHz)")


# loop gains of the buffers

def margins(table):
    """{loop name: (margin in degrees, crossing in Hz)} of every loop_* vector."""
    (frequency,) = measure.need(table, "frequency")
    loops = {name: values for name, values in table.items() if name.startswith("loop_")}
    if not loops:
        raise ValueError("the table holds no loop_* vector")
    return {name[5:]: measure.phase_margin(frequency, values) for name, values in sorted(loops.items())}


def least(found):
    """The loop with the least margin; of equal margins, the first name in order."""
    return min(sorted(found.items()), key=lambda item: item[1])


def main():
    folder = bench.run_folder()
    found = {}
    for path in sorted(folder.glob("responses_*.txt")):
        print(f"reading {path}")
        for loop, result in mirror_margins(measure.read_table(path)).items():
            print(describe(loop, result))
            found[loop] = result["margin"]
    for path in sorted(folder.glob("loops_*.txt")):
        print(f"reading {path}")
        for loop, (margin, crossing) in margins(measure.read_table(path)).items():
            print(f"loop {loop}: {margin:.1f} degrees at {crossing / 1e6:.3g} MHz")
            found[loop] = margin
    if not found:
        raise ValueError(f"{folder} holds no responses_*.txt or loops_*.txt")
    for loop, margin in found.items():
        print(f"pm_{loop} = {margin:.4g}")
    loop, margin = least(found)
    print(f"least margin: loop {loop}")
    print(f"phase_margin_deg = {margin:.4g}")


if __name__ == "__main__":
    bench.run_main(main)
