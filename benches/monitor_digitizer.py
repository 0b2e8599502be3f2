import numpy as np

from measure.spice import SimulationError, count_devices
from measure.waveform import MeasureError, crossings, read_wrdata

GAIN = 5.0                      # nominal gain of the time amplifier ahead of mon_vro
INPUTS_PS = (40.0, -40.0, 1.2, 6.0, -2.5, -10.0)   # at the amplifier's input, unequal sizes either side
OVER_PS = 40.0
EDGE_AT = 0.6e-9                # the earlier input edge
RESET_FALL = 0.3e-9
RAMP = 20e-12
FREE_RUN = 6e-9                 # both rings running and counting, for the periods
PERIOD_STEP = 5e-12             # 50 points a slow cycle at ff
CONVERSION_STEP = 10e-12        # the count holds from 3 to 10 ps; at 20 ps the step moved by 0.3 ps
SATURATION_STEP = 20e-12        # enough for a count that ends 30 steps beyond full scale
CONVERSION_LIMIT = 150e-9
SKIP_CYCLES = 2                 # the rings' first cycles after start are not periodic

# Step (slow less fast period) of the design without mismatch, ps
STEP_DESIGN_PS = {"tt": 1.215, "ss": 1.482, "ff": 1.008}

COUNT_PORTS = tuple(f"count{bit}" for bit in range(7))
PORTS = ("start", "stop", "rst", "sign") + COUNT_PORTS + ("over", "done", "slow_div", "fast_div", "vdd", "vss")


# DECK

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def edge_points(at, vdd):
    return [(0.0, 0.0), (at, 0.0), (at + RAMP, vdd)]


def reset_points(vdd, held=False):
    if held:
        return [(0.0, vdd), (1.0, vdd)]
    return [(0.0, vdd), (RESET_FALL, vdd), (RESET_FALL + RAMP, 0.0)]


def driver(name, vdd):
    """An edge through an inverter and a 2/4 um output inverter, as the amplifier's output stage drives
    mon_vro, with 10 fF of wire."""
    return [f"v_{name} src_{name} 0 {pwl(edge_points(EDGE_AT, vdd))}",
            f"xd_{name}1n mid_{name} src_{name} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"xd_{name}1p mid_{name} src_{name} vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            f"xd_{name}2n {name}_b mid_{name} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            f"xd_{name}2p {name}_b mid_{name} vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
            f"cw_{name} {name}_b 0 10f"]


def deck(vdd, ports=PORTS):
    """mon_vro alone; ports names the cell's own ports in order, which are joined to the bench's nets."""
    nets = {"start": "in_start_b", "stop": "in_stop_b", "vss": "0"}
    lines = [f"v_vdd vdd 0 {vdd:.6g}", f"v_drv vdrv 0 {vdd:.6g}", f"v_rst src_rst 0 {pwl(reset_points(vdd))}", "r_rst src_rst rst 1k"]
    lines += driver("in_start", vdd) + driver("in_stop", vdd)
    lines.append("xvro " + " ".join(nets.get(port, port) for port in ports) + " mon_vro")
    outputs = [port for port in ports if port in COUNT_PORTS + ("sign", "over", "done", "slow_div", "fast_div")]
    lines += [f"c_logic_{port} {port} 0 2f" for port in outputs]
    # done and over stop a transient through 2 ns of RC, so the last count has long settled
    lines += ["r_done_late done done_late 200k", "c_done_late done_late 0 10f",
              "r_over_late over over_late 200k", "c_over_late over_late 0 10f"]
    return "\n".join(lines)


def vector(points):
    return "[ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + " ]"


def conversion_edges(input_ps):
    """Source edge times of start and stop for an input at the amplifier's input (positive: start first)."""
    interval = input_ps * 1e-12 * GAIN
    if interval >= 0:
        return EDGE_AT, EDGE_AT + interval
    return EDGE_AT - interval, EDGE_AT


# DECODING

def level(wave, name):
    try:
        return float(wave[f"v({name})"][-1])
    except KeyError:
        raise MeasureError(f"v({name}) is not in the waveform") from None


def logic(value, vdd, name):
    if not np.isfinite(value) or 0.2 * vdd < value < 0.8 * vdd:
        raise MeasureError(f"{name} ends at {value:.3f} V, not a logic level")
    return int(value > vdd / 2)


def decode(wave, vdd):
    """Sign, count, over and done from a conversion's final levels."""
    count = sum(logic(level(wave, port), vdd, port) << bit for bit, port in enumerate(COUNT_PORTS))
    return {"sign": logic(level(wave, "sign"), vdd, "sign"), "count": count,
            "over": logic(level(wave, "over"), vdd, "over"), "done": logic(level(wave, "done"), vdd, "done")}


def conversion_time(wave, vdd):
    """From the later input edge at mon_vro to the first of done and over."""
    time = wave["time"]
    starts = [crossings(time, wave[f"v({port})"], vdd / 2, "rise") for port in ("in_start_b", "in_stop_b")]
    if any(len(found) == 0 for found in starts):
        raise MeasureError("an input of mon_vro never rose")
    later = max(found[0] for found in starts)
    ends = [found[0] for found in (crossings(time, wave[f"v({flag})"], vdd / 2, "rise") for flag in ("done", "over"))
            if len(found)]
    if not ends:
        raise MeasureError("the conversion raised neither done nor over")
    return min(ends) - later


def ring_period(time, wave, vdd):
    edges = crossings(time, wave, vdd / 2, "rise")[SKIP_CYCLES:]
    if len(edges) < 4:
        raise MeasureError(f"{len(edges)} ring edges after the first cycles; a period needs four")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


# FIGURES

def sign_errors(results, lsb_ps):
    """Inputs beyond one LSB whose sign is wrong."""
    return sum(1 for input_ps, result in results.items()
               if abs(input_ps) > lsb_ps and result["sign"] != int(input_ps > 0))


def nonmonotonic(results):
    """Pairs of inputs of one sign, next in size, whose counts fall as the size rises."""
    falls = 0
    for positive in (True, False):
        sizes = sorted(abs(x) for x in results if (x > 0) == positive)
        counts = [results[size if positive else -size]["count"] for size in sizes]
        falls += sum(1 for low, high in zip(counts, counts[1:]) if high < low)
    return falls


def saturated(result, positive):
    return int(result["over"] == 1 and result["count"] == 127 and result["sign"] == int(positive))


def control(vdd, inputs):
    probes = "v(in_start_b) v(in_stop_b) v(sign) " + " ".join(f"v({p})" for p in COUNT_PORTS) + " v(over) v(done)"
    lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    held = vector([(0.0, 0.0), (1.0, 0.0)])
    lines += [f"alter @v_rst[pwl] = {vector(reset_points(vdd, held=True))}",
              f"alter @v_in_start[pwl] = {held}", f"alter @v_in_stop[pwl] = {held}", "tran 10p 1n 0 50p",
              "wrdata dig_idle.txt i(v_vdd)", "destroy all"]
    start, stop = conversion_edges(OVER_PS)
    lines += [f"alter @v_rst[pwl] = {vector(reset_points(vdd))}",
              f"alter @v_in_start[pwl] = {vector(edge_points(start, vdd))}",
              f"alter @v_in_stop[pwl] = {vector(edge_points(stop, vdd))}",
              f"tran 1p {EDGE_AT + FREE_RUN:.6g} 0 {PERIOD_STEP:.6g}",
              "wrdata dig_rings.txt v(xvro.slow1) v(xvro.fast1)", "destroy all"]
    for number, input_ps in enumerate(inputs):
        start, stop = conversion_edges(input_ps)
        lines += [f"alter @v_in_start[pwl] = {vector(edge_points(start, vdd))}",
                  f"alter @v_in_stop[pwl] = {vector(edge_points(stop, vdd))}",
                  "delete all", f"stop when v(done_late) > {vdd / 2:.4g}", f"stop when v(over_late) > {vdd / 2:.4g}",
                  f"tran 1p {CONVERSION_LIMIT:.6g} 0 {SATURATION_STEP if abs(input_ps) >= OVER_PS else CONVERSION_STEP:.6g}",
                  f"wrdata dig_conversion_{number}.txt {probes}", "destroy all"]
    return lines


def measure(corner, ports=PORTS, inputs=INPUTS_PS):
    vdd = corner.vdd
    folder = corner.folder
    names = ["dig_idle.txt", "dig_rings.txt"] + [f"dig_conversion_{n}.txt" for n in range(len(inputs))]
    for name in names:
        (folder / name).unlink(missing_ok=True)
    corner.script("digitizer", deck(vdd, ports), control(vdd, inputs))
    try:
        idle = read_wrdata(folder / "dig_idle.txt")
        rings = read_wrdata(folder / "dig_rings.txt")
        waves = [read_wrdata(folder / f"dig_conversion_{n}.txt") for n in range(len(inputs))]
    except MeasureError as error:
        raise SimulationError(f"digitizer run wrote no usable waveform: {error}") from None

    slow = ring_period(rings["time"], rings["v(xvro.slow1)"], vdd)
    fast = ring_period(rings["time"], rings["v(xvro.fast1)"], vdd)
    step_ps = (slow - fast) * 1e12
    lsb_ps = step_ps / GAIN
    figures = {"slow_period_ps": slow * 1e12, "fast_period_ps": fast * 1e12, "step_ps": step_ps,
               "step_deviation": (step_ps - STEP_DESIGN_PS[corner.name]) / STEP_DESIGN_PS[corner.name],
               "lsb_ps": lsb_ps, "idle_ua": -float(np.mean(idle["i(v_vdd)"])) * 1e6}

    results, times, missed = {}, [], []
    for input_ps, wave in zip(inputs, waves):
        try:
            results[input_ps] = decode(wave, vdd)
            times.append(conversion_time(wave, vdd))
        except MeasureError as error:
            missed.append(f"{input_ps:+g} ps: {error}")
    for line in missed:
        corner.note(f"digitizer conversion at {line}")
    for input_ps, result in results.items():
        corner.note(f"digitizer {input_ps:+g} ps: sign {result['sign']} count {result['count']} "
                    f"over {result['over']} done {result['done']}")
    figures["missed"] = len(missed)
    if not missed:
        figures["sign_errors"] = sign_errors(results, max(lsb_ps, 0.0))
        figures["nonmonotonic"] = nonmonotonic(results)
        figures["conv_ns"] = max(times) * 1e9
    if OVER_PS in results:
        figures["over_pos"] = saturated(results[OVER_PS], True)
    if -OVER_PS in results:
        figures["over_neg"] = saturated(results[-OVER_PS], False)
    figures["devices"] = count_devices(corner.netlist.read_text(), ["mon_vro"])
    return figures
