#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.spice import Corner, SimulationError  # noqa: E402
from measure.waveform import MeasureError, crossings  # noqa: E402

# Each reading is simulated in two parts to keep the bench near 12 CPU minutes. The front end
# (mon_tap, mon_dly, mon_ta) runs from the four phases until the amplified edges leave mon_ta,
# loaded with mon_vro's input gates. mon_vro then converts edges rebuilt at the measured
# times and slopes, and stops 1 ns after done or over.

PERIOD = 400e-12
EDGE = 30e-12
SPACING_ERROR = 3e-12
OVER_ERROR = 40e-12
GAIN_STEP = 4

PHASES = {"i": 0, "q": 1, "ib": 2, "qb": 3}

# sel0 sel1 sel2 pol chop for each reading; line a holds phase sel[1:0] and line b its
# neighbour {sel2, not sel0}, and chop makes line b the start line
READINGS = {
    ("i_q", 0): (0, 0, 0, 0, 0), ("i_q", 1): (1, 0, 0, 0, 1),
    ("ib_qb", 0): (0, 1, 1, 0, 0), ("ib_qb", 1): (1, 1, 1, 0, 1),
    ("q_ifall", 0): (1, 0, 0, 1, 0), ("q_ifall", 1): (0, 0, 0, 1, 1),
    ("qb_ibfall", 0): (1, 1, 1, 1, 0), ("qb_ibfall", 1): (0, 1, 1, 1, 1),
}


class Bench:
    def __init__(self):
        self.corner = Corner()
        self.folder = self.corner.folder
        self.vdd = self.corner.vdd
        self.cpu = 0.0

    def run(self, name, body, probes, stop, largest, stops=()):
        before = os.times()
        try:
            return self.corner.run(name, body, probes, (1e-12, stop, largest), stops=stops)
        finally:
            after = os.times()
            self.cpu += after.children_user - before.children_user + after.children_system - before.children_system

    # PHASES AND CONTROLS

    def phase_source(self, name, shift, cycles=12):
        # rising edges 100 ps apart in the order i, q, ib, qb; shift moves both edges of one phase
        rise0 = 100e-12 * (1 + PHASES[name]) + shift
        edges = []
        for k in range(-1, cycles):
            edges.append((rise0 + k * PERIOD, 1))
            edges.append((rise0 + k * PERIOD + PERIOD / 2, 0))
        edges.sort()
        level = 0
        for time, value in edges:
            if time - EDGE / 2 <= 0:
                level = value
        points = [f"0 {self.vdd * level:.4g}"]
        for time, value in edges:
            if time - EDGE / 2 <= 0:
                continue
            low, high = (0.0, self.vdd) if value else (self.vdd, 0.0)
            points += [f"{time - EDGE / 2:.5e} {low:.4g}", f"{time + EDGE / 2:.5e} {high:.4g}"]
        return f"v_{name} {name}_src 0 pwl({' '.join(points)})\nr_{name} {name}_src {name} 100\n"

    def control(self, name, high):
        return f"v_{name} {name}_src 0 {self.vdd if high else 0:.4g}\nr_{name} {name}_src {name} 1k\n"

    # FRONT END

    def front_end(self, name, shifts, reading, code, bypass):
        sel0, sel1, sel2, pol, chop = reading
        body = "v_vdd vdd 0 {vdd}\n"
        body += "".join(self.phase_source(phase, shifts.get(phase, 0.0)) for phase in PHASES)
        for control, value in (("sel0", sel0), ("sel1", sel1), ("sel2", sel2), ("pol", pol), ("chop", chop),
                               ("bypass", bypass)):
            body += self.control(control, value)
        body += "".join(self.control(f"code{bit}", (code >> bit) & 1) for bit in range(6))
        body += "v_arm arm_src 0 pwl(0 0 0.5n 0 0.53n {vdd})\nr_arm arm_src arm 1k\n"
        body += ("xtap i q ib qb arm sel0 sel1 sel2 pol chop start stop vdd 0 mon_tap\n"
                 "xdly start late code0 code1 code2 code3 code4 code5 vdd 0 mon_dly\n"
                 "xta late stop amp_start amp_stop bypass vdd 0 mon_ta\n"
                 "c_vro_start amp_start 0 2f ; mon_vro start input, estimated\n"
                 "c_vro_stop amp_stop 0 2f ; mon_vro stop input, estimated\n")
        waves = self.run(name, body, ["v(start)", "v(late)", "v(stop)", "v(amp_start)", "v(amp_stop)", "i(v_vdd)"],
                         4.6e-9, 2e-12)
        t = waves["time"]
        half = self.vdd / 2

        def edge(vector):
            found = crossings(t, waves[vector], half, "rise")
            if len(found) != 1:
                raise MeasureError(f"{name}: {vector} has {len(found)} rising edges, not one")
            return found[0]

        def slope(vector):
            low = crossings(t, waves[vector], 0.2 * self.vdd, "rise")[0]
            high = crossings(t, waves[vector], 0.8 * self.vdd, "rise")[0]
            return (high - low) / 0.6

        idle = -np.mean(waves["i(v_vdd)"][t < 0.45e-9])
        return {"start": edge("v(start)"), "late": edge("v(late)"), "stop": edge("v(stop)"),
                "amp_start": edge("v(amp_start)"), "amp_stop": edge("v(amp_stop)"),
                "ramp_start": slope("v(amp_start)"), "ramp_stop": slope("v(amp_stop)"), "idle": idle}

    # DIGITIZER

    def convert(self, name, edges, limit=160e-9):
        start = 1.0e-9
        stop = start + edges["amp_stop"] - edges["amp_start"]

        def ramp(node, time, full):
            begin = time - full / 2
            return (f"v_{node} {node}_src 0 pwl(0 0 {begin:.5e} 0 {begin + full:.5e} {{vdd}})\n"
                    f"r_{node} {node}_src {node} 100\n")

        body = "v_vdd vdd 0 {vdd}\n"
        body += ramp("start", start, edges["ramp_start"]) + ramp("stop", stop, edges["ramp_stop"])
        body += "v_rst rst_src 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0)\nr_rst rst_src rst 1k\n"
        body += ("xvro start stop rst count0 count1 count2 count3 count4 count5 count6 over done slow_div fast_div "
                 "vdd 0 mon_vro\n")
        # 1 ns after done or over, so the ripple count has settled
        body += ("r_done_late done done_late 100k\nc_done_late done_late 0 10f\n"
                 "r_over_late over over_late 100k\nc_over_late over_late 0 10f\n")
        probes = [f"v(count{bit})" for bit in range(7)] + ["v(over)", "v(done)", "v(xvro.s0)", "v(xvro.f0)"]
        half = self.vdd / 2
        waves = self.run(name, body, probes, limit, 5e-12, [f"v(done_late) > {half:.4g}", f"v(over_late) > {half:.4g}"])
        t = waves["time"]
        level = self.vdd / 2
        count = sum(int(waves[f"v(count{bit})"][-1] > level) << bit for bit in range(7))
        over = int(waves["v(over)"][-1] > level)
        done = crossings(t, waves["v(done)"], level, "rise")
        raised = crossings(t, waves["v(over)"], level, "rise")
        ends = [x[0] for x in (done, raised) if len(x)]
        if not ends:
            raise MeasureError(f"{name}: neither done nor over by {limit * 1e9:.0f} ns")
        slow = crossings(t, waves["v(xvro.s0)"], level, "rise")
        fast = crossings(t, waves["v(xvro.f0)"], level, "rise")
        return {"count": count, "over": over, "done": int(len(done) > 0), "conv": min(ends) - start,
                "slow": slow, "fast": fast}

    def reading(self, label, shifts, key, code, bypass=0):
        edges = self.front_end(f"fe_{label}", shifts, READINGS[key], code, bypass)
        result = self.convert(f"vro_{label}", edges)
        result.update(edges)
        self.corner.note(f"{label}: code {code} bypass {bypass} ta_in {1e12 * (edges['stop'] - edges['late']):.2f} ps "
                         f"ta_out {1e12 * (edges['amp_stop'] - edges['amp_start']):.2f} ps count {result['count']} "
                         f"over {result['over']} done {result['done']} conv {1e9 * result['conv']:.2f} ns")
        return result


def main():
    bench = Bench()
    figures = {}
    error = {"q": SPACING_ERROR}

    # DELAY CODE
    # The calibration centres the readings first, so the bench does the same on the nominal
    # interval from two front-end runs, with the amplifier bypassed.
    probe = {code: bench.front_end(f"fe_code{code}", error, READINGS[("ib_qb", 0)], code, 1) for code in (8, 40)}
    residue = {code: probe[code]["stop"] - probe[code]["late"] for code in probe}
    step = (residue[8] - residue[40]) / 32
    if step <= 0:
        raise MeasureError("the delay does not grow with its code")
    centre = int(np.clip(round(8 + residue[8] / step), 0, 63 - GAIN_STEP))
    figures["delay_code"] = centre
    figures["delay_ps_per_code"] = step * 1e12
    figures["idle_tap_ua"] = probe[8]["idle"] * 1e6

    # GAIN AND LSB
    nominal = bench.reading("rr_nominal_c0", error, ("ib_qb", 0), centre)
    stepped = bench.reading("rr_step_c0", error, ("ib_qb", 0), centre + GAIN_STEP)
    bypassed = bench.reading("rr_bypass", error, ("ib_qb", 0), centre, 1)
    bypass_step = bench.reading("rr_bypass_step", error, ("ib_qb", 0), centre + GAIN_STEP, 1)
    delay_step = (stepped["late"] - stepped["start"]) - (nominal["late"] - nominal["start"])
    counts_amplified = nominal["count"] - stepped["count"]
    counts_bypassed = bypassed["count"] - bypass_step["count"]
    if counts_amplified <= 0 or counts_bypassed <= 0:
        raise MeasureError(f"the delay step moved the count by {counts_amplified} and {counts_bypassed}")
    lsb_in = delay_step / counts_amplified
    slow, fast = nominal["slow"], nominal["fast"]
    slow_period = np.mean(np.diff(slow))
    fast_period = np.mean(np.diff(fast[fast > slow[0]]))
    figures["delay_step_ps"] = delay_step * 1e12
    figures["gain"] = counts_amplified / counts_bypassed
    figures["gain_from_rings"] = (slow_period - fast_period) / lsb_in
    figures["slow_period_ps"] = slow_period * 1e12
    figures["fast_period_ps"] = fast_period * 1e12
    figures["lsb_ring_ps"] = (slow_period - fast_period) * 1e12
    figures["lsb_in_ps"] = lsb_in * 1e12

    # READINGS
    # chop swaps the two paths and keeps the start edge on the start port, so both chop
    # states read the same sign. A reading is the mean count of the two states, less that of
    # the nominal interval on the same path, times the LSB at the input.
    counts = {("ib_qb", 0): nominal["count"]}
    runs = [nominal, bypassed, stepped, bypass_step]

    def read(key, code=centre):
        result = bench.reading(f"{key[0]}_c{key[1]}", error, key, code)
        if result["over"]:
            bench.corner.note(f"{key[0]}_c{key[1]}: out of range, the reading is not valid")
        counts[key] = result["count"]
        runs.append(result)
        return result

    def mean(name):
        return (counts[(name, 0)] + counts[(name, 1)]) / 2

    rise_pair = read(("ib_qb", 1))
    for key in [("i_q", 0), ("i_q", 1)]:
        read(key)
    rise_rise = (mean("i_q") - mean("ib_qb")) * lsb_in
    figures["reading_rise_rise_ps"] = rise_rise * 1e12
    figures["chop_offset_rise_rise_ps"] = (counts[("ib_qb", 0)] - counts[("ib_qb", 1)]) / 2 * lsb_in * 1e12

    # OVER RANGE
    # Q late by 40 ps must saturate high with over raised, and Q early must read zero.
    late = bench.reading("over_pos", {"q": OVER_ERROR}, ("i_q", 0), centre)
    early = bench.reading("over_neg", {"q": -OVER_ERROR}, ("i_q", 0), centre)
    runs += [late, early]
    figures["over_pos"] = int(late["over"] == 1 and late["count"] == 127)
    figures["over_neg"] = int(early["over"] == 1 and early["count"] == 0)
    figures["count_nominal"] = nominal["count"]
    figures["conv_ns"] = max(run["conv"] for run in runs) * 1e9
    figures["cpu_s"] = bench.cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    printed = set(figures)

    # RISE TO FALL
    # The falling-edge path gets its own delay code, centred the same way, because the
    # calibration nulls every path against its own nominal interval.
    probe = {code: bench.front_end(f"fe_fall_code{code}", error, READINGS[("qb_ibfall", 0)], code, 1)
             for code in (8, 40)}
    residue = {code: probe[code]["stop"] - probe[code]["late"] for code in probe}
    centre_fall = int(np.clip(round(8 + residue[8] / step), 0, 63))
    figures["delay_code_fall"] = centre_fall
    intervals = {}
    for key in [("qb_ibfall", 0), ("qb_ibfall", 1), ("q_ifall", 0), ("q_ifall", 1)]:
        result = read(key, centre_fall)
        intervals[key] = result["stop"] - result["start"]
    for key in [("ib_qb", 1)]:
        intervals[key] = rise_pair["stop"] - rise_pair["start"]
    intervals[("ib_qb", 0)] = nominal["stop"] - nominal["start"]
    rise_fall = (mean("q_ifall") - mean("qb_ibfall")) * lsb_in
    figures["reading_rise_fall_ps"] = rise_fall * 1e12
    figures["read_error_ps"] = max(abs(rise_rise - SPACING_ERROR), abs(rise_fall + SPACING_ERROR)) * 1e12
    # interval between the start and stop ports for the same nominal 100 ps, falling-edge
    # stop against rising-edge stop, mean of both chop states
    figures["fall_rise_offset_ps"] = 1e12 * (intervals[("qb_ibfall", 0)] + intervals[("qb_ibfall", 1)]
                                             - intervals[("ib_qb", 0)] - intervals[("ib_qb", 1)]) / 2
    for name, value in figures.items():
        if name not in printed:
            print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as problem:
        print(f"monitor bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
