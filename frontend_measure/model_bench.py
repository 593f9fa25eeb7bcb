"""The model bench: block decks give the Verilog-A model its parameters at the
corner, and the model and the transistors then run the same mission-mode
transient, as a signoff command bench.
"""
import re
import resource
import sys
from pathlib import Path

from . import model
from .core import group
from .errors import MeasurementError
from .netlist import bench_devices, mosfets
from .probed_run import run, signoff_paths
from .tone import conversion_gain_db, fit_tone
from .wrdata import read_wrdata

DECKS = Path("benches/model")
RF_EMF = 2e-3
IF_HZ = 10e6
RF_CYCLES = 245
SWITCH_CYCLES = 40
END = 130e-9

ECHO = re.compile(r"^(op_\w+) = (\S+)\s*$", re.MULTILINE)


def _sum(devices, quantities):
    return "(" + " + ".join(device.probe(q) for device in devices for q in quantities) + ")"


def front_variables(deck, netlist):
    """Probe variables of the front deck: drain currents and gm of M1, M2, M3I and M3Q."""
    devices = bench_devices(deck, netlist)
    roles = {"m1": group(devices, "m1")[0], "m2": group(devices, "m2")[0]}
    for channel in ("i", "q"):
        found = mosfets(devices, gate={"x"}, channel={f"xmix{channel}_cs", "vss"})
        if not found:
            raise MeasurementError(f"no transconductor of mixer {channel.upper()} on x")
        roles[f"m3{channel}"] = found
    variables, saved = {}, []
    for role, found in roles.items():
        transconductance = ("gm", "gmbs") if role == "m1" else ("gm",)
        variables[f"id_{role}"] = _sum(found, ("id",))
        variables[f"gm_{role}"] = _sum(found, transconductance)
        variables[f"save_{role}"] = [device.probe("id") for device in found]
        saved += [device.probe(q) for device in found for q in ("id",) + transconductance]
    variables["save_op"] = saved
    return variables


def switch_variables(deck, netlist):
    """Probe variables of the switch deck: M3I and M3Q, the switch of each pair that the
    positive LO pin turns on, and the conductance that each pair shows its common source."""
    devices = bench_devices(deck, netlist)
    variables = {}
    for channel in ("i", "q"):
        source = f"xmix{channel}_cs"
        parts = {"m3": mosfets(devices, gate={"x"}, channel={source, "vss"}),
                 "switch": mosfets(devices, gate={f"g_{channel}p"}, channel={source}),
                 "pair": mosfets(devices, gate={f"g_{channel}p", f"g_{channel}n"}, channel={source})}
        for role, found in parts.items():
            if not found:
                raise MeasurementError(f"no {role} device of mixer {channel.upper()}")
        for role in ("m3", "switch"):
            name = f"{role}{channel}" if role == "m3" else f"{role}_{channel}"
            variables[f"id_{name}"] = _sum(parts[role], ("id",))
            variables[f"save_{name}"] = [device.probe("id") for device in parts[role]]
        variables[f"g_switch_{channel}"] = _sum(parts["switch"], ("gm", "gmbs"))
        variables[f"g_pair_{channel}"] = _sum(parts["pair"], ("gm", "gmbs"))
    return variables


def switch_parameters(folder, log):
    """g_cs, g_cs_even and c_cs of each pair from the switch deck's run."""
    values = echoed(log)
    time, record = read_wrdata(folder / "switch_one_on.txt")
    end = time[-1]
    parameters = {}
    for channel in ("i", "q"):
        on, even = require(values, [f"op_g_switch_{channel}", f"op_g_even_{channel}"])
        tones = [fit_tone(time, record[name], model.RF_HZ, SWITCH_CYCLES, end)
                 for name in (f"i_m3{channel}", f"i_switch_{channel}")]
        parameters[f"g_cs_{channel}"] = model._positive(on, "conductance of the on switch")
        parameters[f"g_cs_even_{channel}"] = model._positive(even, "conductance of the pair")
        parameters[f"c_cs_{channel}"] = model.common_source_capacitance(
            on, tones[1].amplitude / tones[0].amplitude)
    return parameters


def echoed(log):
    """The op_NAME = value lines that a deck echoed, as numbers."""
    values = {}
    for name, text in ECHO.findall(log):
        if name in values:
            raise MeasurementError(f"{name} printed twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise MeasurementError(f"{name} = {text} is not a number") from None
    return values


def require(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"the deck printed no {', '.join(missing)}")
    return [values[name] for name in names]


def front_parameters(folder, log):
    """Parameters of the LNA, node x, the mirror and the mixers from the front deck."""
    values = echoed(log)
    gm_m1, id_m2, gm_m2, gm_m3i, gm_m3q, if_cm, x_bias = require(
        values, ["op_gm_m1", "op_id_m2", "op_gm_m2", "op_gm_m3i", "op_gm_m3q", "op_if_cm", "op_x"])
    frequency, band = read_wrdata(folder / "front_band.txt", complex_data=True)
    if_frequency, if_run = read_wrdata(folder / "front_if.txt", complex_data=True)

    parameters = model.input_admittance(frequency, band["v(src)"], band["v(rf_in)"], band["inductor"])
    parameters["g_drive"] = model._positive(gm_m1, "gm + gmbs of M1")
    model._positive(id_m2, "ID2")
    parameters.update(model.node_x(frequency, band["v(rf_in)"], band["v(x)"], gm_m1,
                                   model._positive(gm_m2, "gm of M2")))
    for channel, gm in (("i", gm_m3i), ("q", gm_m3q)):
        parameters[f"h_{channel}"] = gm / gm_m2
    parameters["r_if"], parameters["c_if"] = model.parallel_rc(if_frequency, if_run["if_diff"], 1e9)
    _, lo_path = read_wrdata(folder / "front_lo.txt", complex_data=True)
    parameters["tau_lo"] = model.lo_pole(lo_path["v(lo_ip)"], lo_path["v(g_ip)"])
    return parameters, {"if_cm": if_cm, "x_bias": x_bias, "id2": id_m2, "gm2": gm_m2}


def receiver_record(path):
    """Time and vectors of a record of rf_in and the four outputs, each of them present."""
    time, vectors = read_wrdata(path)
    for name in ("v(rf_in)", "v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)"):
        if name not in vectors:
            raise MeasurementError(f"{path}: no {name}")
    return time, vectors


def channel_gains(path):
    """I and Q conversion gains in dB of a mission-mode record."""
    time, vectors = receiver_record(path)
    rf = fit_tone(time, vectors["v(rf_in)"], model.RF_HZ, RF_CYCLES, END)
    gains = []
    for positive, negative in (("v(out_ip)", "v(out_in)"), ("v(out_qp)", "v(out_qn)")):
        tone = fit_tone(time, vectors[positive] - vectors[negative], IF_HZ, 1, END)
        gains.append(conversion_gain_db(tone.amplitude, rf.amplitude))
    return gains


def worst_error(model_gains, transistor_gains):
    """Model minus transistors for I and Q, the one of larger size, with its sign."""
    errors = [m - t for m, t in zip(model_gains, transistor_gains, strict=True)]
    return max(errors, key=abs)


def _cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def block_parameters(folder, header, netlist):
    """Every parameter of the model from the block decks at this corner."""
    front = DECKS / "front.sp"
    variables = front_variables(front, netlist)
    log = run(front, folder, header, netlist, variables)
    parameters, levels = front_parameters(folder, log)

    probes = {name: variables[name] for name in ("id_m2", "save_m2")}
    run(DECKS / "switch_pair.sp", folder, header, netlist, probes, params={"x_bias": levels["x_bias"]})
    difference, pair = read_wrdata(folder / "switch_pair.txt")
    parameters["v_sw"] = model.switching_voltage(difference, pair["drop_p"], pair["drop_n"])
    _, sweep = read_wrdata(folder / "diode.txt")
    parameters.update(model.diode(sweep["v(x)"] - levels["x_bias"], sweep["i_m2"],
                                  levels["id2"], levels["gm2"]))
    for name, value in zip(("id2", "gm2"), model.diode_current(0.0, parameters["i_spec"],
                                                              parameters["v_knee"], parameters["n_ut"])):
        print(f"diode law at the bias: {name} {value:.6g}")

    deck = DECKS / "switch_current.sp"
    log = run(deck, folder, header, netlist, switch_variables(deck, netlist))
    parameters.update(switch_parameters(folder, log))
    for channel in ("i", "q"):
        law = model.switch_law(parameters[f"h_{channel}"] * levels["id2"], parameters[f"g_cs_{channel}"],
                               parameters[f"g_cs_even_{channel}"])
        parameters.update({f"sw_spec_{channel}": law["i_spec"], f"sw_knee_{channel}": law["v_knee"],
                           f"sw_nut_{channel}": law["n_ut"]})

    log = run(DECKS / "baseband.sp", folder, header, netlist, {}, params={"if_cm": levels["if_cm"]})
    (out_cm,) = require(echoed(log), ["op_out_cm"])
    difference, dc = read_wrdata(folder / "baseband_dc.txt")
    frequency, gain = read_wrdata(folder / "baseband_gain.txt", complex_data=True)
    output_frequency, output = read_wrdata(folder / "baseband_out.txt", complex_data=True)
    if not (len(frequency) == len(output_frequency) and (frequency == output_frequency).all()):
        raise MeasurementError("the baseband gain and output sweeps differ in frequency")
    parameters.update(model.baseband(difference, dc["out_diff"], frequency, gain["out_diff"],
                                     output["out_diff"]))
    parameters["v_out"] = out_cm
    common_mode, swept = read_wrdata(folder / "baseband_cm.txt")
    parameters.update(model.common_mode_step(common_mode, swept["out_diff"], levels["if_cm"]))
    parameters["if_cm"] = levels["if_cm"]
    return parameters


def main():
    folder, header, netlist = signoff_paths()
    parameters = block_parameters(folder, header, netlist)
    for name, value in parameters.items():
        print(f"parameter {name} {value:.6g}")

    # transistors, then the model, on the same stimulus
    start = _cpu_of_children()
    run(DECKS / "receiver.sp", folder, header, netlist, {}, params={"rf_emf": RF_EMF})
    transistor_cpu = _cpu_of_children() - start
    transistor_gains = channel_gains(folder / "receiver.txt")

    start = _cpu_of_children()
    run(DECKS / "model.sp", folder, header, netlist, {"stop_time": "130n"},
        params={"rf_emf": RF_EMF, "blocker_emf": 0, "blocker_hz": 1e9, **parameters})
    model_cpu = _cpu_of_children() - start
    model_gains = channel_gains(folder / "model.txt")

    for label, gains in (("transistor", transistor_gains), ("model", model_gains)):
        print(f"{label}_gain_i_db = {gains[0]:.3f}")
        print(f"{label}_gain_q_db = {gains[1]:.3f}")
    print(f"gain_db = {min(model_gains):.3f}")
    print(f"gain_error_db = {worst_error(model_gains, transistor_gains):.3f}")
    print(f"model_cpu_s = {model_cpu:.2f}")
    print(f"transistor_cpu_s = {transistor_cpu:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"model_bench: {error}")
