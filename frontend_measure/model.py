"""Parameters of the Verilog-A model (model/frontend.va) from block runs.

Each function takes what one block deck wrote and returns the model's
parameters in SI units. Signs follow the transistors: node x rises with
rf_in, and the common source of a switch pair falls as its transconductor's
current grows.
"""
import math

import numpy as np

from .errors import MeasurementError

RF_HZ = 2.45e9

# antenna fixture of benches/receiver.spice
SOURCE_OHMS = 50.0
PAD_FARADS = 300e-15


def _positive(value, label):
    if not (math.isfinite(value) and value > 0):
        raise MeasurementError(f"{label} must be positive, got {value:.4g}")
    return value


def _at(frequency, vector, hertz, label):
    """Value of a complex AC vector at one frequency of its sweep."""
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(np.abs(frequency - hertz)))
    if abs(frequency[index] - hertz) > 1e-6 * hertz:
        raise MeasurementError(f"{label}: the sweep has no point at {hertz:.6g} Hz")
    return complex(vector[index])


def input_admittance(frequency, source, rf_in, inductor, hertz=RF_HZ):
    """g_in and c_in: the admittance into the core's rf pin, less the pad and Ls.

    The current from the 50 ohm source, less what the pad capacitor and Ls take,
    flows into M1's source.
    """
    omega = 2 * math.pi * hertz
    v_source = _at(frequency, source, hertz, "source")
    v_rf = _at(frequency, rf_in, hertz, "rf_in")
    i_inductor = _at(frequency, inductor, hertz, "Ls current")
    if abs(v_rf) == 0:
        raise MeasurementError("no signal at rf_in")
    current = (v_source - v_rf) / SOURCE_OHMS - 1j * omega * PAD_FARADS * v_rf - i_inductor
    admittance = current / v_rf
    return {"g_in": _positive(admittance.real, "input conductance"),
            "c_in": max(admittance.imag / omega, 0.0)}


def node_x(frequency, rf_in, x, g_drive, gm2):
    """g_x, c_x and l_x: node x as gm2 + g_x, c_x and l_x in parallel, driven by g_drive v(rf_in).

    Y = g_drive v(rf_in) / v(x) is fitted over the sweep: its real part is the
    conductance and its imaginary part omega c_x - 1 / (omega l_x).
    """
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 3:
        raise MeasurementError("node x needs at least three frequencies")
    x = np.asarray(x)
    if np.any(x == 0):
        raise MeasurementError("no signal at node x")
    admittance = g_drive * np.asarray(rf_in) / x
    # columns scaled to the band's middle, so that both are near 1
    middle = 2 * math.pi * float(np.mean(frequency))
    ratio = 2 * math.pi * frequency / middle
    basis = np.column_stack([ratio, -1 / ratio])
    (c_x, inverse_l), *_ = np.linalg.lstsq(basis, admittance.imag, rcond=None)
    return {"g_x": max(float(np.mean(admittance.real)) - gm2, 0.0),
            "c_x": _positive(float(c_x) / middle, "capacitance at x"),
            "l_x": 1 / _positive(float(inverse_l) * middle, "inverse inductance at x")}


def common_source_capacitance(conductance, share, hertz=RF_HZ):
    """c_cs that leaves `share` of the transconductor's RF current to the switches,
    |g / (g + j omega c)| = share, with g the switches' conductance."""
    if not 0 < share < 1:
        raise MeasurementError(f"the switches take {share:.4g} of the RF current, not a share below 1")
    return conductance * math.sqrt(1 / share ** 2 - 1) / (2 * math.pi * hertz)


def common_mode_step(common_mode, output, bias, input_volts=0.01):
    """cm_half and cm_width of the baseband pair's gain against its input common mode,
    as a logistic step: gain ~ 1 / (1 + exp(-(v - cm_half) / cm_width)).

    cm_half is where the gain is half its value at `bias`, and cm_width comes from
    the span between a tenth and nine tenths of it, 2 ln 9 widths.
    """
    common_mode = np.asarray(common_mode, dtype=float)
    gain = np.asarray(output, dtype=float) / input_volts
    if common_mode.shape != gain.shape or len(common_mode) < 5:
        raise MeasurementError("the common-mode sweep needs five or more points")
    if not common_mode.min() < bias <= common_mode.max():
        raise MeasurementError(f"the common-mode sweep does not reach the bias {bias:.4g} V")
    full = float(np.interp(bias, common_mode, gain))
    if full <= 0:
        raise MeasurementError("the baseband pair has no gain at its bias")
    below = common_mode <= bias
    share = gain[below] / full

    def crossing(level):
        index = np.nonzero(share >= level)[0]
        if len(index) == 0 or index[0] == 0:
            raise MeasurementError(f"the gain does not rise through {level:g} of its bias value in the sweep")
        first = index[0]
        low, high = share[first - 1], share[first]
        return float(common_mode[below][first - 1] + (level - low) / (high - low)
                     * (common_mode[below][first] - common_mode[below][first - 1]))

    tenth, half, most = crossing(0.1), crossing(0.5), crossing(0.9)
    return {"cm_half": half, "cm_width": _positive((most - tenth) / (2 * math.log(9)), "step width")}


def lo_pole(pin, gate, hertz=2.44e9):
    """tau_lo of the LO mux, the gate following its pin as 1 / (1 + j omega tau)."""
    pin, gate = complex(np.ravel(pin)[0]), complex(np.ravel(gate)[0])
    if gate == 0:
        raise MeasurementError("no LO at the switch gate")
    return max((pin / gate).imag / (2 * math.pi * hertz), 0.0)


def parallel_rc(frequency, impedance, highest):
    """r and c of an impedance fitted as a resistor and capacitor in parallel up to `highest`."""
    frequency = np.asarray(frequency, dtype=float)
    keep = frequency <= highest * (1 + 1e-9)
    if np.count_nonzero(keep) < 2:
        raise MeasurementError("a parallel RC needs at least two frequencies")
    impedance = np.asarray(impedance)[keep]
    if np.any(impedance == 0):
        raise MeasurementError("zero impedance")
    admittance = 1 / impedance
    omega = 2 * math.pi * frequency[keep]
    capacitance = float(np.sum(admittance.imag * omega) / np.sum(omega * omega))
    return (1 / _positive(float(np.mean(admittance.real)), "parallel conductance"),
            max(capacitance, 0.0))


def law_through(current, conductance, n_ut):
    """i_spec and v_knee of the law I = i_spec ln^2(1 + exp((v - v_knee) / (2 n_ut))) that
    carries `current` with slope `conductance` at v = 0. n_ut must lie below current / conductance."""
    from scipy.optimize import brentq

    # sigmoid(u) / ln(1 + exp(u)) falls from 1 to 0 as u rises
    target = conductance * n_ut / current
    if not 0 < target < 1:
        raise MeasurementError(f"no law carries {current:.4g} A at {conductance:.4g} S with n_ut {n_ut:.4g} V")
    u = brentq(lambda u: 1 / (1 + np.exp(-u)) / np.logaddexp(0, u) - target, -30, 500)
    return current / np.logaddexp(0, u) ** 2, -2 * n_ut * u


def switch_law(current, on, even):
    """i_spec, v_knee and n_ut of the switch pair's common source, the law through (current, on)
    whose conductance at half the current is even / 2, as each of two switches half on shows.

    2 g(I/2) / g(I) runs from 1 in weak inversion to the square root of 2 in strong
    inversion, so the ratio of the pair's two conductances sets n_ut.
    """
    from scipy.optimize import brentq

    ratio = even / on
    if not 1.0 < ratio < math.sqrt(2):
        raise MeasurementError(f"the pair's conductance ratio {ratio:.4g} lies outside 1 to 1.414")

    def excess(n_ut):
        scale, knee = law_through(current, on, n_ut)
        half = brentq(lambda v: diode_current(v, scale, knee, n_ut)[0] - current / 2, -1, 0)
        return 2 * diode_current(half, scale, knee, n_ut)[1] / on - ratio

    ceiling = current / on
    n_ut = brentq(excess, 0.01 * ceiling, 0.999 * ceiling)
    scale, knee = law_through(current, on, n_ut)
    return {"i_spec": float(scale), "v_knee": float(knee), "n_ut": float(n_ut)}


def diode(offset, current, id2, gm2, span=0.2):
    """i_spec, v_knee and n_ut of M2 as I = i_spec ln^2(1 + exp((v - v_knee) / (2 n_ut))).

    The law passes through the bias (id2, gm2) exactly, which leaves n_ut, fitted
    on the square root of the swept current against the gate's offset from the
    bias. The fit takes offsets within `span`, about the largest swing at x
    near the input P1dB, and points that carry at least a thousandth of the
    largest current.
    """
    from scipy.optimize import minimize_scalar

    offset = np.asarray(offset, dtype=float)
    current = np.asarray(current, dtype=float)
    if offset.shape != current.shape or len(offset) < 5:
        raise MeasurementError("the diode sweep needs five or more points, each with a current")
    if not (offset.min() < 0 < offset.max()):
        raise MeasurementError("the diode sweep does not cross the bias")
    if np.any(np.diff(current) <= 0):
        raise MeasurementError("the diode's current does not rise with its gate")
    _positive(id2, "ID2")
    _positive(gm2, "gm2")
    keep = (current >= 1e-3 * current.max()) & (np.abs(offset) <= span + 1e-9)
    root = np.sqrt(current[keep])
    # gm / I is at most 1 / n_ut, in weak inversion
    ceiling = id2 / gm2

    def residual(slope):
        scale, knee = law_through(id2, gm2, slope)
        return float(np.sum((np.sqrt(scale) * np.logaddexp(0, (offset[keep] - knee) / (2 * slope))
                             - root) ** 2))

    fit = minimize_scalar(residual, bounds=(0.02 * ceiling, 0.98 * ceiling), method="bounded")
    slope = float(fit.x)
    scale, knee = law_through(id2, gm2, slope)
    worst = math.sqrt(residual(slope) / len(root)) / root.max()
    if worst > 0.05:
        raise MeasurementError(f"the diode law misses the sweep by {100 * worst:.1f} % of its root")
    return {"i_spec": float(scale), "v_knee": float(knee), "n_ut": slope}


def diode_current(v, i_spec, v_knee, n_ut):
    """Current of the model's diode law, and its slope, at v."""
    u = (v - v_knee) / (2 * n_ut)
    inversion = np.logaddexp(0, u)
    from scipy.special import expit

    slope = i_spec * inversion * expit(u) / n_ut
    return i_spec * inversion ** 2, slope


def switching_voltage(difference, drop_p, drop_n, share=0.9):
    """v_sw of the pair's current split, (I_p - I_n) / (I_p + I_n) = tanh(difference / v_sw).

    Fitted through the origin on atanh of the split where it is below `share`.
    """
    difference = np.asarray(difference, dtype=float)
    total = np.asarray(drop_p) + np.asarray(drop_n)
    if np.any(total <= 0):
        raise MeasurementError("the switch pair carries no current")
    split = (np.asarray(drop_p) - np.asarray(drop_n)) / total
    keep = (np.abs(split) < share) & (difference != 0)
    if np.count_nonzero(keep) < 4:
        raise MeasurementError("too few points of the switch pair's split below the share")
    target = np.arctanh(split[keep])
    slope = float(np.sum(target * difference[keep]) / np.sum(difference[keep] ** 2))
    return 1 / _positive(slope, "switching slope")


def baseband(difference_dc, out_dc, frequency, gain, output_impedance, low_hz=1e6):
    """g_bb, i_lim, r_out and c_out of the unloaded baseband pair.

    Each output is a Norton source of half the differential current into r_out
    and c_out, i = (i_lim / 2) tanh(g_bb v_in / i_lim). r_out comes from the
    output impedance per side, g_bb from the gain at low_hz, and i_lim from the
    largest output of the DC sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    r_out, c_out = parallel_rc(frequency, output_impedance, 1e9)
    voltage_gain = abs(_at(frequency, gain, low_hz, "baseband gain"))
    out_dc = np.asarray(out_dc, dtype=float)
    swing = float(np.max(np.abs(out_dc)))
    if swing <= 0:
        raise MeasurementError("the baseband sweep has no output")
    if not (np.min(difference_dc) < 0 < np.max(difference_dc)):
        raise MeasurementError("the baseband sweep does not cross zero input")
    return {"g_bb": _positive(voltage_gain / r_out, "baseband transconductance"),
            "i_lim": swing / r_out, "r_out": r_out, "c_out": c_out}
