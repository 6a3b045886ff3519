# =============================================================================
# model.py    Macro model parameters from the block benches
# =============================================================================
import math
import re
from pathlib import Path

import numpy as np

from . import measure

BOLTZMANN = measure.BOLTZMANN
T0 = 290.0


def _complex(name, values):
    return measure._array(name, values, allow_complex=True)


def _real(name, values):
    return measure._array(name, values)


def _lengths(**arrays):
    sizes = {name: len(array) for name, array in arrays.items()}
    if len(set(sizes.values())) != 1:
        raise ValueError(f"arrays differ in length: {sizes}")


# =============================================================================
# Fits
# =============================================================================
def fit_resonance(freq, magnitude, tolerance=0.05):
    """Fit |H| = a / sqrt(1 + q^2 (f/f0 - f0/f)^2); return (a, f0, q).

    1/|H|^2 = c0 + c1 f^2 + c2 / f^2 is linear in its coefficients, with
    c1 = q^2 / (a f0)^2, c2 = q^2 f0^2 / a^2 and c0 = (1 - 2 q^2) / a^2.
    A response that is almost flat over the points can give c1 or c2 a
    small negative value; that coefficient is then held at a millionth of
    c0 (a resonance far outside the points) and the other two are fitted.
    A fit that misses any point by more than ``tolerance`` (relative) fails.
    """
    freq = _real("freq", freq)
    magnitude = measure._positive("magnitude", _real("magnitude", magnitude))
    _lengths(freq=freq, magnitude=magnitude)
    if len(freq) < 4:
        raise ValueError("a resonance fit needs at least four points")
    if np.any(freq <= 0):
        raise ValueError("freq holds zero or negative frequencies")
    scale = float(np.mean(freq))
    x = freq / scale
    target = 1.0 / magnitude**2
    basis = np.column_stack([np.ones_like(x), x**2, 1.0 / x**2])

    candidates = []
    coefficients, *_ = np.linalg.lstsq(basis, target, rcond=None)
    if coefficients[1] > 0 and coefficients[2] > 0:
        candidates.append(coefficients)
    else:
        floor = 1e-6 * abs(float(np.mean(target)))
        for held in (1, 2):
            free = [column for column in range(3) if column != held]
            reduced, *_ = np.linalg.lstsq(basis[:, free], target - floor * basis[:, held], rcond=None)
            trial = np.empty(3)
            trial[free] = reduced
            trial[held] = floor
            if trial[1] > 0 and trial[2] > 0:
                candidates.append(trial)
    fits = []
    for c0, c1, c2 in candidates:
        inverse_a2 = c0 + 2.0 * math.sqrt(c1 * c2)
        if inverse_a2 <= 0:
            continue
        a = 1.0 / math.sqrt(inverse_a2)
        f0 = scale * (c2 / c1) ** 0.25
        q = math.sqrt(math.sqrt(c1 * c2)) * a
        error = float(np.max(np.abs(np.abs(resonance(freq, a, f0, q)) / magnitude - 1.0)))
        fits.append((error, a, f0, q))
    if not fits or min(fits)[0] > tolerance:
        raise ValueError(f"|H| over {freq[0]:g} to {freq[-1]:g} Hz fits no resonance "
                         f"within {tolerance:.0%}")
    return min(fits)[1:]


def resonance(freq, a, f0, q):
    """a / (1 + j q (f/f0 - f0/f)), the model's resonant transfer."""
    freq = _real("freq", freq)
    return a / (1.0 + 1j * q * (freq / f0 - f0 / freq))


def allpass(freq, corners):
    """Product of first-order all-pass sections (1 - j f/fa) / (1 + j f/fa)."""
    freq = _real("freq", freq)
    response = np.ones(len(freq), dtype=complex)
    for corner in corners:
        response *= (1.0 - 1j * freq / corner) / (1.0 + 1j * freq / corner)
    return response


NO_SECTION_HZ = 1e18


def fit_excess_phase(freq, residual, sections=2, steps=121, tolerance=0.03, refine=True):
    """Sign and all-pass corners that follow the phase of ``residual``.

    ``residual`` is a transfer divided by its magnitude fit, so its modulus
    is near 1 and its phase is what the magnitude fit leaves out. The phase
    is followed by a sign and up to ``sections`` first-order all-pass
    sections, which leave the magnitude alone. Corners come from a log grid
    from a twentieth to twenty times the band's mean frequency, the fewest
    sections within twice the best error are kept, and an unused section
    gets NO_SECTION_HZ. Returns (sign, corners, error), the
    error being max |sign A(f) - residual / |residual||, which fails above
    ``tolerance``. With ``refine`` false the corners stay on the grid, which
    is enough to rank candidates and takes a fraction of the time.
    """
    freq = _real("freq", freq)
    residual = _complex("residual", residual)
    _lengths(freq=freq, residual=residual)
    if np.any(residual == 0):
        raise ValueError("residual holds a zero")
    target = residual / np.abs(residual)
    grid = float(np.mean(freq)) * np.logspace(math.log10(0.05), math.log10(20.0), steps)
    section = (1.0 - 1j * freq[None, :] / grid[:, None]) / (1.0 + 1j * freq[None, :] / grid[:, None])
    found = {}   # sections: (error, sign, corners)

    def keep(count, error, sign, corners):
        if count not in found or error < found[count][0]:
            found[count] = (float(error), sign, corners)

    def refined(sign, corners):
        # coordinate search on each corner about the grid point, finer each round
        corners = list(corners)
        if not refine:
            return float(np.max(np.abs(sign * allpass(freq, corners) - target))), sorted(corners)
        span = grid[1] / grid[0]
        for _ in range(6):
            for index in range(len(corners)):
                trials = corners[index] * span ** np.linspace(-1.0, 1.0, 41)
                errors = [np.max(np.abs(sign * allpass(freq, corners[:index] + [trial] + corners[index + 1:])
                                        - target)) for trial in trials]
                corners[index] = float(trials[int(np.argmin(errors))])
            span = span ** 0.1
        return float(np.max(np.abs(sign * allpass(freq, corners) - target))), sorted(corners)

    for sign in (1.0, -1.0):
        keep(0, np.max(np.abs(sign - target)), sign, [])
        if sections >= 1:
            errors = np.max(np.abs(sign * section - target[None, :]), axis=1)
            error, corners = refined(sign, [grid[int(np.argmin(errors))]])
            keep(1, error, sign, corners)
        if sections >= 2:
            pairs = section[:, None, :] * section[None, :, :]
            errors = np.max(np.abs(sign * pairs - target[None, None, :]), axis=2)
            i, j = np.unravel_index(int(np.argmin(errors)), errors.shape)
            error, corners = refined(sign, [grid[i], grid[j]])
            keep(2, error, sign, corners)
    # the fewest sections within twice the best error, or within 0.005
    least = min(error for error, _, _ in found.values())
    best = next(found[count] for count in sorted(found) if found[count][0] <= max(2 * least, 0.005))
    error, sign, corners = best
    if error > tolerance:
        raise ValueError(f"no sign and {sections} all-pass sections follow the phase within {tolerance}")
    corners = list(corners) + [NO_SECTION_HZ] * (sections - len(corners))
    return sign, corners, float(error)


Q_GRID = np.logspace(math.log10(0.02), math.log10(30.0), 49)


def _magnitude_candidates(freq, magnitude, q_values, f0_steps=241):
    """For each q, the f0 on a log grid and the a of least max relative error of |H|."""
    scale = float(np.mean(freq))
    f0 = scale * np.logspace(math.log10(0.05), math.log10(20.0), f0_steps)
    u = freq[None, :] / f0[:, None] - f0[:, None] / freq[None, :]
    candidates = []
    for q in q_values:
        # the a that each point asks for; the best a lies between the extremes
        needed = magnitude[None, :] * np.sqrt(1.0 + (q * u) ** 2)
        high, low = needed.max(axis=1), needed.min(axis=1)
        errors = (high - low) / (high + low)
        best = int(np.argmin(errors))
        a = 2.0 / (1.0 / high[best] + 1.0 / low[best])
        candidates.append((float(errors[best]), a, float(f0[best]), float(q)))
    return candidates


def fit_transfer(freq, transfer, tolerance=0.05, phase_tolerance=0.03, sections=2, shortlist=4, peak=2.0):
    """Resonance, sign and all-pass corners of a complex transfer.

    A fit of |H| alone ties the resonance's phase to small ripples of an
    almost flat magnitude, and can leave an excess phase that no all-pass
    section follows. The fit of fit_resonance therefore competes with one
    candidate for each q on a log grid from 0.02 to 30, with the f0 and a
    that follow |H| best. Candidates within ``tolerance`` of |H| are ranked
    by their complex error max |s a A(f) / (1 + j q (f/f0 - f0/f)) / H - 1|
    with grid corners, the best few and the magnitude fit's own get refined
    corners, and the one of least complex error whose phase fit is within
    ``phase_tolerance`` is kept. Returns (a, f0, q, sign, corners,
    magnitude_error, phase_error).

    The model runs in transients too, where a resonance outside the band
    rings, so no candidate may peak above ``peak`` times the largest |H| of
    the points.
    """
    freq = _real("freq", freq)
    transfer = _complex("transfer", transfer)
    _lengths(freq=freq, transfer=transfer)
    magnitude = measure._positive("transfer magnitude", np.abs(transfer))
    if len(freq) < 4:
        raise ValueError("a transfer fit needs at least four points")
    if np.any(freq <= 0):
        raise ValueError("freq holds zero or negative frequencies")

    ceiling = peak * float(np.max(magnitude))
    candidates = [candidate for candidate in _magnitude_candidates(freq, magnitude, Q_GRID)
                  if candidate[0] <= tolerance and candidate[1] <= ceiling]
    own = None
    try:
        a, f0, q = fit_resonance(freq, magnitude, tolerance)
        if a <= ceiling:
            own = (float(np.max(np.abs(np.abs(resonance(freq, a, f0, q)) / magnitude - 1.0))), a, f0, q)
            candidates.append(own)
    except ValueError:
        pass
    if not candidates:
        raise ValueError(f"|H| over {freq[0]:g} to {freq[-1]:g} Hz fits no resonance within {tolerance:.0%} "
                         f"that peaks under {peak:g} times its largest value")

    def judged(candidate, refine):
        magnitude_error, a, f0, q = candidate
        fitted = resonance(freq, a, f0, q)
        sign, corners, phase_error = fit_excess_phase(freq, transfer / fitted, sections, tolerance=math.inf,
                                                      refine=refine)
        error = float(np.max(np.abs(sign * allpass(freq, corners) * fitted / transfer - 1.0)))
        return error, phase_error, (a, f0, q, sign, corners, magnitude_error, phase_error)

    ranked = sorted(candidates, key=lambda candidate: judged(candidate, False)[0])
    finalists = ranked[:shortlist] + ([own] if own is not None and own not in ranked[:shortlist] else [])
    results = [judged(candidate, True) for candidate in finalists]
    passing = [(error, fit) for error, phase_error, fit in results if phase_error <= phase_tolerance]
    if not passing:
        raise ValueError(f"no resonance, sign and {sections} all-pass sections follow the phase "
                         f"within {phase_tolerance}")
    return min(passing, key=lambda item: item[0])[1]


def complex_error(model_transfer, macro_transfer):
    """Largest |H_model / H_macro - 1| over the points."""
    model_transfer = _complex("model_transfer", model_transfer)
    macro_transfer = _complex("macro_transfer", macro_transfer)
    _lengths(model_transfer=model_transfer, macro_transfer=macro_transfer)
    if np.any(macro_transfer == 0):
        raise ValueError("macro transfer holds a zero")
    return float(np.max(np.abs(model_transfer / macro_transfer - 1.0)))


def fit_tank(freq, admittance):
    """Fit Y = g + j(w c - 1/(w l)); return (g, c, l).

    g is the mean real part; c and 1/l come from a least-squares fit of the
    imaginary part. An admittance with no inductive part returns l = inf.
    """
    freq = _real("freq", freq)
    admittance = _complex("admittance", admittance)
    _lengths(freq=freq, admittance=admittance)
    if len(freq) < 3:
        raise ValueError("a tank fit needs at least three points")
    omega = 2.0 * math.pi * freq
    g = float(np.mean(admittance.real))
    if g <= 0:
        raise ValueError(f"admittance has a mean real part of {g:.3g} S, which no passive pad has")
    centre = float(np.mean(omega))
    basis = np.column_stack([omega / centre, -centre / omega])
    (c, inverse_l), *_ = np.linalg.lstsq(basis, admittance.imag, rcond=None)
    c, inverse_l = c / centre, inverse_l * centre
    if c <= 0:
        raise ValueError(f"tank fit gives a capacitance of {c:.3g} F")
    return g, float(c), (1.0 / inverse_l if inverse_l > 0 else math.inf)


def fit_pad(freq, impedance, steps=2000, tolerance=0.05):
    """Fit Z = r + 1 / (g + j(w c - 1/(w l))); return (r, g, c, l).

    A series resistance ahead of a parallel tank: the pad's capacitance and
    winding with the amplifier seen through the balun. For each r on a grid
    from 1 mohm to the least real part of Z the tank is fitted by fit_tank,
    and the r of least largest relative error is kept and refined by
    refine_pad. A fit that misses any point by more than ``tolerance``
    (relative) fails.
    """
    freq = _real("freq", freq)
    impedance = _complex("impedance", impedance)
    _lengths(freq=freq, impedance=impedance)
    top = float(np.min(impedance.real))
    if top <= 0:
        raise ValueError("pad impedance has no positive real part at some point")
    best = None
    for r in np.linspace(1e-3, top, steps, endpoint=False):
        try:
            g, c, l = fit_tank(freq, 1.0 / (impedance - r))
        except ValueError:
            continue
        error = float(np.max(np.abs(pad(freq, r, g, c, l) / impedance - 1.0)))
        if best is None or error < best[0]:
            best = (error, r, g, c, l)
    if best is None:
        raise ValueError("no series resistance leaves a tank with positive elements")
    for _ in range(4):
        best = refine_pad(freq, impedance, best)
    if best[0] > tolerance:
        raise ValueError(f"pad impedance fits no series r and tank within {tolerance:.0%}")
    return best[1:]


def refine_pad(freq, impedance, start, rounds=800):
    """Lower the largest relative error of a pad fit (error, r, g, c, l) by a
    fixed number of Nelder-Mead steps on r, log g, log c and 1/l. The grid
    of fit_pad fits each tank in the least-squares sense, which is not the
    least largest error that the tolerance holds it to."""
    _, r, g, c, l = start
    inverse = 0.0 if math.isinf(l) else 1.0 / l

    def unpack(x):
        return x[0], math.exp(x[1]), math.exp(x[2]), (math.inf if x[3] <= 0 else 1.0 / x[3])

    def error(x):
        if x[0] <= 0 or x[3] < 0:
            return math.inf
        return float(np.max(np.abs(pad(freq, *unpack(x)) / impedance - 1.0)))

    scale = np.array([max(r, 1e-3), 1.0, 1.0, max(inverse, 1e6)])
    simplex = [np.array([r, math.log(g), math.log(c), inverse])]
    simplex += [simplex[0] + np.eye(4)[k] * 0.05 * scale for k in range(4)]
    values = [error(x) for x in simplex]
    for _ in range(rounds):
        order = np.argsort(values)
        simplex, values = [simplex[k] for k in order], [values[k] for k in order]
        centre = np.mean(simplex[:-1], axis=0)
        reflected = centre + (centre - simplex[-1])
        value = error(reflected)
        if value < values[0]:
            expanded = centre + 2.0 * (centre - simplex[-1])
            wider = error(expanded)
            simplex[-1], values[-1] = (expanded, wider) if wider < value else (reflected, value)
        elif value < values[-2]:
            simplex[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (simplex[-1] - centre)
            inner = error(contracted)
            if inner < values[-1]:
                simplex[-1], values[-1] = contracted, inner
            else:
                simplex = [simplex[0] + 0.5 * (x - simplex[0]) for x in simplex]
                values = [error(x) for x in simplex]
    k = int(np.argmin(values))
    if values[k] >= start[0]:
        return start
    return (values[k], *unpack(simplex[k]))


def pad(freq, r, g, c, l):
    """r + 1 / (g + j(w c - 1/(w l))), the model's pad impedance."""
    return r + 1.0 / tank(freq, g, c, l)


def tank(freq, g, c, l):
    omega = 2.0 * math.pi * _real("freq", freq)
    return g + 1j * (omega * c - (0.0 if math.isinf(l) else 1.0 / (omega * l)))


def fit_cubic(codes, values, centre=8):
    """Coefficients (c0, c1, c2, c3) of values against x = code - centre."""
    codes = _real("codes", codes)
    values = _real("values", values)
    _lengths(codes=codes, values=values)
    if len(codes) < 5:
        raise ValueError("a cubic fit needs at least five codes")
    x = codes - centre
    coefficients = np.polyfit(x, values, 3)[::-1]
    return tuple(float(value) for value in coefficients)


def cubic(codes, coefficients, centre=8):
    x = _real("codes", codes) - centre
    return sum(value * x**power for power, value in enumerate(coefficients))


# =============================================================================
# Amplifier noise parameters
# =============================================================================
def noise_parameters(impedances, referred):
    """S_e, S_i and rho of an input-referred noise from four source impedances.

    ``impedances`` has shape (4,) or (4, N): the source impedance of each run.
    ``referred`` has shape (4, N): output noise over |gain from the EMF|^2 in
    each run, in V^2/Hz. Each point solves
    S_k = S_e + S_i |Z_k|^2 + 2 Re(rho) Re(Z_k) - 2 Im(rho) Im(Z_k).
    """
    referred = measure._array("referred", referred, ndim=(2,))
    impedances = measure._array("impedances", impedances, ndim=(1, 2), allow_complex=True)
    if impedances.ndim == 1:
        impedances = np.repeat(impedances[:, None], referred.shape[1], axis=1)
    if referred.shape[0] != 4 or impedances.shape != referred.shape:
        raise ValueError(f"need four runs of equal length, got impedances {impedances.shape} "
                         f"and noise {referred.shape}")
    measure._positive("referred", referred)
    points = referred.shape[1]
    s_e = np.empty(points)
    s_i = np.empty(points)
    rho = np.empty(points, dtype=complex)
    for point in range(points):
        z = impedances[:, point]
        matrix = np.column_stack([np.ones(4), np.abs(z) ** 2, 2 * z.real, -2 * z.imag])
        if np.linalg.cond(matrix) > 1e12:
            raise ValueError("the four source impedances do not separate the noise parameters")
        s_e[point], s_i[point], rho_re, rho_im = np.linalg.solve(matrix, referred[:, point])
        rho[point] = rho_re + 1j * rho_im
    if np.any(s_e <= 0) or np.any(s_i <= 0):
        raise ValueError("noise parameters hold a negative voltage or current PSD")
    if np.any(np.abs(rho) ** 2 > s_e * s_i * (1 + 1e-6)):
        raise ValueError("noise parameters are correlated beyond 100 percent")
    return s_e, s_i, rho


def amplifier_noise(s_e, s_i, rho, impedance):
    """Input-referred noise PSD S(Z) of the amplifier from a source Z."""
    impedance = _complex("impedance", impedance)
    return s_e + s_i * np.abs(impedance) ** 2 + 2.0 * (impedance * rho).real


# =============================================================================
# Composition
# =============================================================================
def load_input(t, z_th, p, r, z_load):
    """(v_sec / E, v_pad / E) of the input block with its secondary loaded.

    The block is given with its 50 ohm source attached: open-circuit
    transfer t = v_sec / E and pad response p (EMF E = 1), impedance z_th
    and pad response r (1 A into the secondary). By superposition, with
    z_load across the secondary,
    v_sec / E = t / (1 + z_th / z_load) and v_pad / E = p - r (v_sec / E) / z_load.
    """
    t, z_th, p, r, z_load = (_complex(name, value) for name, value in
                             (("t", t), ("z_th", z_th), ("p", p), ("r", r), ("z_load", z_load)))
    _lengths(t=t, z_th=z_th, p=p, r=r, z_load=z_load)
    v_sec = t / (1.0 + z_th / z_load)
    v_pad = p - r * v_sec / z_load
    return v_sec, v_pad


def pad_impedance(v_pad, source_ohms):
    """Impedance into the pad, from v_pad / E behind the source resistance."""
    v_pad = _complex("v_pad", v_pad)
    current = (1.0 - v_pad) / source_ohms
    if np.any(current == 0):
        raise ValueError("no current flows into the pad")
    return v_pad / current


def open_circuit_gain(h_loaded, z_measured, load_admittance):
    """(H_oc, Z_out) of an output measured with its load attached.

    ``z_measured`` is the output impedance seen with the load in place;
    the load is taken out of it, and the open-circuit gain follows from
    H_oc = H (1 + Z_out Y_load).
    """
    h_loaded, z_measured, load_admittance = (_complex(name, value) for name, value in
                                             (("h_loaded", h_loaded), ("z_measured", z_measured),
                                              ("load_admittance", load_admittance)))
    _lengths(h_loaded=h_loaded, z_measured=z_measured, load_admittance=load_admittance)
    z_out = 1.0 / (1.0 / z_measured - load_admittance)
    return h_loaded * (1.0 + z_out * load_admittance), z_out


# =============================================================================
# Hot state and standby
# =============================================================================
def hot_step_k(hot, reference, source):
    """Antenna-referred noise step 290 K (P_hot - P_ref) / P_src of band powers.

    P_hot and P_ref are the output noise powers in the hot and reference
    states, P_src the 50 ohm source's share in the antenna state at 290 K.
    A hot state that does not raise the output noise fails.
    """
    powers = {"hot": hot, "reference": reference, "source": source}
    for name, value in powers.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
            raise ValueError(f"band power {name} is {value!r}, not a number")
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"band power {name} is {value!r}, not a positive number")
    if not hot > reference:
        raise ValueError(f"the hot state does not raise the output noise "
                         f"({hot:.4g} against {reference:.4g} V^2)")
    return T0 * (float(hot) - float(reference)) / float(source)


def idle_current(time, supply, settle):
    """Mean supply current of a transient from ``settle`` to its end, in A.

    The run must go on past ``settle``, and the mean must not be negative,
    which a supply that feeds its own load never is.
    """
    time = _real("time", time)
    supply = _real("supply", supply)
    _lengths(time=time, supply=supply)
    if len(time) < 2 or not time[-1] > settle:
        raise ValueError(f"the transient ends at {time[-1]:g} s, before its settling time of {settle:g} s")
    mean = measure.window_average(time, supply, settle, float(time[-1]))
    if mean < 0:
        raise ValueError(f"the supply takes a negative mean current ({mean:.4g} A)")
    return mean


# =============================================================================
# Kit mismatch coefficients
# =============================================================================
_PARAM = r"(?:^|[\s+]){name}\s*=\s*([-+0-9.eE]+)"


def kit_number(text, name, where):
    found = re.search(_PARAM.format(name=re.escape(name)), text, re.M)
    if not found:
        raise ValueError(f"{where} holds no parameter {name}")
    return float(found.group(1))


def _continuous(pdk_root, name):
    return Path(pdk_root) / "sky130A/libs.tech/combined/continuous" / name


def _leading(text, name, where):
    """The nominal (first) number of a `.param NAME = {number+...}` line."""
    found = re.search(rf"(?m)^\.param\s+{re.escape(name)}\s*=\s*\{{?\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", text)
    if not found:
        raise ValueError(f"{where} holds no parameter {name}")
    return float(found.group(1))


def mim_mismatch(pdk_root):
    """(relative sigma times sqrt(area in um^2), F/um^2, width bias in um) of cap_mim_m3_1.

    From the files that the simulator reads: the combined kit's MIM is
    C = ca (w + dw)(l + dw) with a relative mismatch of sw_mm_cmim over the
    square root of that area.
    """
    global_text = _read(_continuous(pdk_root, "models_global.spice"))
    caps = _read(_continuous(pdk_root, "parameters_cap_nom.spice"))
    pelgrom = kit_number(global_text, "sw_mm_cmim", "models_global.spice")
    return (pelgrom, _leading(caps, "sw_cap_mim_ca", "parameters_cap_nom.spice"),
            1e6 * _leading(caps, "sw_cap_mim_dw", "parameters_cap_nom.spice"))


def mim_sigma_f(pdk_root, width, length):
    """Standard deviation of one MIM capacitor of width x length um, in F."""
    pelgrom, area, bias = mim_mismatch(pdk_root)
    wc, lc = width + bias, length + bias
    return pelgrom / math.sqrt(wc * lc) * area * wc * lc


def mim_nominal_f(pdk_root, width, length):
    """Nominal capacitance of one MIM capacitor of width x length um, in F."""
    _, area, bias = mim_mismatch(pdk_root)
    return area * (width + bias) * (length + bias)


def res_leg(pdk_root, cell, length):
    """(ohms, sigma in ohms) of one res_high_po leg, body and head as the simulator has them."""
    found = re.fullmatch(r"sky130_fd_pr__res_high_po_(\d)p(\d\d)", cell)
    if not found:
        raise ValueError(f"{cell} is not a fixed-width res_high_po")
    width = float(f"{found.group(1)}.{found.group(2)}")
    models = _read(_continuous(pdk_root, "models_resistors.spice"))
    global_text = _read(_continuous(pdk_root, "models_global.spice"))
    values = _read(_continuous(pdk_root, "parameters_res_nom.spice"))
    sheet = _leading(values, "sw_sky130_fd_pr__res_high_po_rs", "parameters_res_nom.spice")
    head_sheet = kit_number(models, "rhead_ps", "models_resistors.spice")
    body_mm = kit_number(global_text, "sw_mm_sky130_fd_pr__res_high_po", "models_global.spice")
    head_mm = kit_number(global_text, "sw_mm_sky130_fd_pr__res_generic_po_head", "models_global.spice")
    weff = width - 0.001
    leff = length + 0.247
    body = sheet * leff / weff
    head = head_sheet / (weff + 0.1558)
    return body + head, math.hypot(body_mm / math.sqrt(weff * leff) * body,
                                   head_mm / math.sqrt(weff + 0.1558) * head)


def switch_mismatch(pdk_root, width, length, overdrive):
    """Relative R_on sigma of an nfet_01v8 switch from its threshold mismatch."""
    global_text = _read(_continuous(pdk_root, "models_global.spice"))
    pelgrom = kit_number(global_text, "sw_mm_vth0_sky130_fd_pr__nfet_01v8", "models_global.spice")
    if overdrive <= 0:
        raise ValueError(f"switch overdrive of {overdrive} V")
    return pelgrom / math.sqrt(width * length) / overdrive


def _read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror or error}") from None


# =============================================================================
# Drawn devices that set the imbalance
# =============================================================================
def subckt(text, name):
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text)
    if not found:
        raise ValueError(f"netlist holds no .subckt {name}")
    return found.group(0)


def _geometry(line):
    values = dict((key.lower(), float(value)) for key, value in
                  re.findall(r"(?i)\b(w|l)=([0-9.eE+-]+)", line))
    if "w" not in values or "l" not in values:
        raise ValueError(f"device line has no w and l: {line.strip()!r}")
    return values["w"], values["l"]


def _copies(line):
    found = re.search(r"(?i)\bm=([0-9]+)\b", line)
    return int(found.group(1)) if found else 1


def trim_devices(netlist_text):
    """Drawn devices of ref_trim and dicke_sw that the mismatch run varies.

    Returns {"bits": [(w, l) lists for trim0..3], "resistors": [(cell, l)
    lists for trim0..3], "base": (w, l), "legs": [(cell, l)], "cant": (w, l)}.
    A unit's series resistor runs from its MIM's top plate t_k to its switch's
    drain d_k; a bit holds one for each of its MIMs.
    """
    trim = subckt(netlist_text, "ref_trim")
    bits = [[] for _ in range(4)]
    resistors = [[] for _ in range(4)]
    base = []
    legs = []
    for line in trim.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        cell = next((field for field in fields if field.startswith("sky130_fd_pr__")), "")
        nodes = [field.lower() for field in fields[1:fields.index(cell)]] if cell else []
        if cell == "sky130_fd_pr__cap_mim_m3_1":
            found = re.fullmatch(r"t([0-3])", nodes[0])
            if found and nodes[1] == "p2":
                bits[int(found.group(1))] += [_geometry(line)] * _copies(line)
            elif sorted(nodes) == ["p2", "vss"]:
                base += [_geometry(line)] * _copies(line)
        elif cell.startswith("sky130_fd_pr__res_high_po"):
            length = re.search(r"(?i)\bl=([0-9.eE+-]+)", line)
            if not length:
                raise ValueError(f"resistor line has no l: {line.strip()!r}")
            ends = sorted(nodes[:2])
            unit = re.fullmatch(r"d([0-3])", ends[0])
            if "p2" in ends:
                legs.append((cell, float(length.group(1))))
            elif unit and ends[1] == f"t{unit.group(1)}":
                resistors[int(unit.group(1))] += [(cell, float(length.group(1)))] * _copies(line)
    expected = [1, 2, 4, 8]
    if [len(units) for units in bits] != expected:
        raise ValueError(f"ref_trim holds {[len(units) for units in bits]} units per bit, "
                         f"expected {expected}")
    if len(base) != 1 or not legs:
        raise ValueError(f"ref_trim holds {len(base)} C_base and {len(legs)} R_ref legs")
    if [len(units) for units in resistors] != expected:
        raise ValueError(f"ref_trim holds {[len(units) for units in resistors]} unit resistors per bit, "
                         f"expected {expected}")

    switch = subckt(netlist_text, "dicke_sw")
    cant = [_geometry(line) for line in switch.splitlines()
            if "sky130_fd_pr__cap_mim_m3_1" in line and line.split()[1:3] in (["p1", "vss"], ["vss", "p1"])]
    if len(cant) != 1:
        raise ValueError(f"dicke_sw holds {len(cant)} C_ant capacitors")
    switches = {}
    for line in switch.splitlines():
        fields = line.split()
        if "sky130_fd_pr__nfet_01v8" not in fields or not fields[0].lower().startswith("x"):
            continue
        drain, gate, source = (field.lower() for field in fields[1:4])
        for end, name in (("p1", "ant"), ("p2", "ref")):
            if end in (drain, source) and gate != "vss":
                width, length = _geometry(line)
                switches.setdefault(name, []).append((width * _copies(line), length))
    if sorted(switches) != ["ant", "ref"]:
        raise ValueError(f"dicke_sw holds switches at {sorted(switches)}, expected ant and ref")
    totals = {name: (sum(w for w, _ in units), units[0][1]) for name, units in switches.items()}
    return {"bits": bits, "resistors": resistors, "base": base[0], "legs": legs, "cant": cant[0],
            "switches": totals}


# The switches' R_on spread is taken as their threshold spread over an
# overdrive of vdd less 0.5 V on an R_on of 1.7 ohm, the switch row's limit,
# which overstates it wherever the switch is stronger.
SWITCH_THRESHOLD_V = 0.5
SWITCH_RON_OHMS = 1.7


def mismatch_sigmas(pdk_root, devices, vdd=1.8):
    """Standard deviations: trim bits, C_base and C_ant in fF, R_ref relative, R_on in ohms.

    A trim unit is its MIM in series with its resistor, with omega C R = 1 at
    the tester condition. A relative error e of the resistor then moves only
    the unit's susceptance, by -omega C e / 2, which the model takes as a
    parallel capacitance of -C e / 2. The MIM's own error moves only the
    unit's conductance, by omega dC / 2; at about 0.08 fF a unit it shifts the
    imbalance by well under 1e-4 dB and is kept as capacitance.
    """
    bits = []
    for units, resistors in zip(devices["bits"], devices["resistors"]):
        variance = sum(mim_sigma_f(pdk_root, *unit) ** 2 for unit in units)
        for (width, length), (cell, resistor_length) in zip(units, resistors):
            ohms, sigma = res_leg(pdk_root, cell, resistor_length)
            variance += (mim_nominal_f(pdk_root, width, length) / 2 * sigma / ohms) ** 2
        bits.append(1e15 * math.sqrt(variance))
    base = 1e15 * mim_sigma_f(pdk_root, *devices["base"])
    cant = 1e15 * mim_sigma_f(pdk_root, *devices["cant"])
    legs = [res_leg(pdk_root, cell, length) for cell, length in devices["legs"]]
    # parallel legs: G = sum 1/R_k, dG/G = sum (dR_k / R_k) (G_k / G)
    conductance = sum(1.0 / ohms for ohms, _ in legs)
    rref_relative = math.sqrt(sum(((sigma / ohms) * (1.0 / ohms) / conductance) ** 2
                                  for ohms, sigma in legs))
    ron = {name: SWITCH_RON_OHMS * switch_mismatch(pdk_root, width, length, vdd - SWITCH_THRESHOLD_V)
           for name, (width, length) in devices["switches"].items()}
    return {"dc0": bits[0], "dc1": bits[1], "dc2": bits[2], "dc3": bits[3],
            "dcbase": base, "dcant": cant, "drref": rref_relative,
            "dron_ant": ron["ant"], "dron_ref": ron["ref"],
            "rref_ohms": 1.0 / conductance}


def draw(sigmas, count, seed):
    """``count`` dice of mismatch offsets, each a dict, from a fixed seed."""
    if count < 1:
        raise ValueError("count must be at least 1")
    generator = np.random.Generator(np.random.PCG64(seed))
    names = ["dc0", "dc1", "dc2", "dc3", "dcbase", "dcant", "drref", "dron_ant", "dron_ref"]
    values = generator.standard_normal((count, len(names)))
    return [{name: float(values[die, index] * sigmas[name]) for index, name in enumerate(names)}
            for die in range(count)]
