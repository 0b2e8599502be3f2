import re
from pathlib import Path

import numpy as np

from measure import waveform
from measure.spice import SimulationError

from .runs import control_run, device_totals, noise_spectra
from .rawfile import read_ascii_raw
from .spectrum import integrate

QUAD_SCHEMATIC = Path(__file__).resolve().parents[1] / "spice/quad.sp"
PHASES = ["i", "q", "ib", "qb"]
FREF = 156.25e6
CHAIN_STEP = 2e-12             # 200 points a 2.5 GHz output cycle
CHAIN_STOP = 8.6e-9
SETTLED = 3e-9                 # slews are read after the AC-coupled inputs have mostly settled
REF_EDGE = 1.0e-9
CLOCK_SWING = 0.45
NOISE_SWEEP = "dec 5 1e3 1e11"
CONVERTER_NODES = ["bp", "c", "d", "e", "f", "g"]
NONINVERTING = {"div2_conv_in"}
CONVERTER_STAGES = ["conv_in", "conv_c", "conv_d", "conv_e", "conv_f", "conv_g", "conv_out"]


def _trim_ports(vdd):
    bits = " ".join(f"{prefix}_{phase}{n}" for prefix in ("skew", "duty") for phase in PHASES for n in range(6))
    sources = "\n".join(f"r_{prefix}_{phase}{n} {'hi' if n == 5 else 0} {prefix}_{phase}{n} 1k"
                        for prefix in ("skew", "duty") for phase in PHASES for n in range(6))
    return bits, f"vhi hi 0 {vdd}\n{sources}"


def chain_deck(vdd, frequency):
    """The quad, div2 and tspc8 from a CML clock behind 50 Ohm, every trim at code 32, lane loads, and the
    pfd with reference and feedback edges together, as in lock."""
    bits, trims = _trim_ports(vdd)
    period = 1 / FREF
    lanes = "\n".join(f"xlane_{phase} {phase} 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10" for phase in PHASES)
    return f"""vsupply vdd 0 {vdd}
iquad vdd ibquad 20u
rquad vdd ibquad 10meg
idiv vdd ibdiv 20u
rdiv vdd ibdiv 10meg
* CML clock, high at vdd with a {CLOCK_SWING} V swing, behind 50 Ohm
vclkp clkp_source 0 sin({vdd - CLOCK_SWING / 2} {CLOCK_SWING / 2} {frequency:.6e} 0 0 0)
vclkn clkn_source 0 sin({vdd - CLOCK_SWING / 2} {CLOCK_SWING / 2} {frequency:.6e} 0 0 180)
rclkp clkp_source clkp 50
rclkn clkn_source clkn 50
{trims}
xquad clkp clkn i q ib qb ical icalb {bits} ibquad vdd 0 quad
xdiv2 ical icalb div1250 ibdiv vdd 0 div2
xtspc8 div1250 fb_div vdd 0 tspc8
{lanes}
* feedback divider load: a copy of the pfd input and its wire
xfb_load fb_div fb_load vdd 0 pfd_inv wn=0.65 wp=1.3 l=0.15
cfb_wire fb_div 0 15f
* pfd in lock: both inputs from one edge, each behind 100 Ohm
vedge edge 0 pulse(0 {vdd} {REF_EDGE:.3e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})
rref edge ref 100
rfb edge fb 100
xpfd ref fb up upb dn dnb phase_slip vdd 0 pfd
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f
cslip phase_slip 0 5f
"""


def chain_probes():
    nodes = ["v(ical)", "v(icalb)", "v(xquad.qcal)", "v(xquad.qcalb)"]
    for phase in PHASES:
        nodes += [f"v(xquad.xconv{phase}_{node})" for node in CONVERTER_NODES] + [f"v({phase})"]
    nodes += ["v(xdiv2.sp)", "v(xdiv2.sn)", "v(xdiv2.xconv.swing)", "v(xdiv2.xconv.swingb)", "v(div1250)"]
    nodes += [f"v(xtspc8.xstage{k}.b)" for k in (1, 2, 3)]
    nodes += ["v(xtspc8.q1)", "v(xtspc8.q2)", "v(xtspc8.q3)", "v(xtspc8.c2)", "v(xtspc8.c3)", "v(xtspc8.q3b)", "v(fb_div)"]
    nodes += [f"v(xpfd.{node})" for node in ("ref_n", "ref_buf", "ref_bar", "fb_n", "fb_buf", "fb_bar")]
    return nodes + ["v(up)", "v(dn)"]


def slew(t, v, level):
    """Median absolute slope (V/s) at the crossings of level after SETTLED."""
    keep = t >= SETTLED
    t, v = t[keep], v[keep]
    times = np.concatenate([waveform.crossings(t, v, level, edge) for edge in ("rise", "fall")])
    if len(times) < 1:
        raise SimulationError(f"no crossing of {level:g} V after {SETTLED * 1e9:g} ns")
    slopes = np.abs(np.interp(times, t[1:], np.diff(v) / np.diff(t)))
    return float(np.median(slopes))


def pulse_width(t, v, level, after):
    rises = waveform.crossings(t, v, level, "rise")
    falls = waveform.crossings(t, v, level, "fall")
    rises = rises[rises > after]
    if len(rises) == 0:
        raise SimulationError("no pump pulse after the reference edge")
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise SimulationError("a pump pulse does not end")
    return float(falls[0] - rises[0])


def chain_figures(waves, vdd):
    """Slews of every stage output (V/s), common modes of the CML stages, and the pump pulse in lock."""
    t = waves["time"]
    half = vdd / 2
    slews = {
        "latch_slave": slew(t, waves["v(ical)"] - waves["v(icalb)"], 0.0),
        "latch_master": slew(t, waves["v(xquad.qcal)"] - waves["v(xquad.qcalb)"], 0.0),
        "div2_latch": slew(t, waves["v(xdiv2.sp)"] - waves["v(xdiv2.sn)"], 0.0),
    }
    for phase in PHASES:
        for stage, node in zip(CONVERTER_STAGES, CONVERTER_NODES + [None]):
            probe = f"v(xquad.xconv{phase}_{node})" if node else f"v({phase})"
            slews[f"{stage}_{phase}"] = slew(t, waves[probe], half)
    named = {"div2_conv_in": "xdiv2.xconv.swing", "div2_conv_b1": "xdiv2.xconv.swingb", "div2_conv_b2": "div1250",
             "tspc_buf": "fb_div"}
    named.update({f"tspc_clk_{k}": f"xtspc8.xstage{k}.b" for k in (1, 2, 3)})
    named.update({f"tspc_q_{k}": f"xtspc8.q{k}" for k in (1, 2, 3)})
    named.update({"tspc_inv_1": "xtspc8.c2", "tspc_inv_2": "xtspc8.c3", "tspc_inv_3": "xtspc8.q3b"})
    named.update({f"pfd_ref_{k}": f"xpfd.{node}" for k, node in enumerate(("ref_n", "ref_buf", "ref_bar"), 1)})
    named.update({f"pfd_fb_{k}": f"xpfd.{node}" for k, node in enumerate(("fb_n", "fb_buf", "fb_bar"), 1)})
    for label, node in named.items():
        slews[label] = slew(t, waves[f"v({node})"], half)

    def common_mode(plus, minus):
        difference = waves[plus] - waves[minus]
        times = np.concatenate([waveform.crossings(t[t >= SETTLED], difference[t >= SETTLED], 0.0, edge) for edge in ("rise", "fall")])
        if len(times) == 0:
            raise SimulationError(f"{plus} and {minus} never cross")
        return float(np.median(np.interp(times, t, (waves[plus] + waves[minus]) / 2)))

    period = 1 / FREF
    edge = REF_EDGE + period
    widths = [pulse_width(t, waves[probe], half, edge - 0.2e-9) for probe in ("v(up)", "v(dn)")]
    return {
        "slews": slews,
        "latch_cm": common_mode("v(ical)", "v(icalb)"),
        "div2_cm": common_mode("v(xdiv2.sp)", "v(xdiv2.sn)"),
        # the longer of the two pulses, so that both halves of the pump count as on for it
        "pump_on_s": float(max(widths)),
    }


def stage_deck(vdd, latch_cm, div2_cm, buffer_cm, servo=False):
    """A copy of each stage with its input held at its crossing. With servo set, a behavioural source drives
    each single-ended stage's input so that its output settles at vdd/2; otherwise the input is vsw plus an
    offset, the offset being the crossing that the servo found."""
    bits = "0 0 0 0 0 hi 0 0 0 0 0 hi"
    clock_high, clock_low = 0.6 * vdd + 0.2, 0.6 * vdd - 0.2   # the quad's clock gate bias and swing
    lines = [f"vsupply vdd 0 {vdd}", f"vhi hi 0 {vdd}", "vsw vsw 0 0 ac 1"]

    # quad latch in track with its data balanced
    lines += ["xs_ql d_ql d_ql clkh_ql clkl_ql op_ql on_ql nb_ql vdd 0 quad_latch",
              "xs_qlbias nb_ql nb_ql 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "i_ql vdd nb_ql 22.5u", f"vd_ql d_ql 0 {latch_cm:.4f}", f"vclkh_ql clkh_ql 0 {clock_high:.4f}",
              f"vclkl_ql clkl_ql 0 {clock_low:.4f}", "cop_ql op_ql 0 40f", "con_ql on_ql 0 40f"]

    # converter copies, one for each stage
    for stage in CONVERTER_STAGES:
        lines += [f"xs_{stage} in_{stage} in_{stage} out_{stage} {bits} vdd 0 quad_conv", f"vin_{stage} in_{stage} 0 {latch_cm:.4f}",
                  f"xl_{stage} out_{stage} 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10"]

    # div2 latch in track with its data balanced, and its converter
    lines += ["xs_dl d_dl d_dl ckh_dl ckl_dl qp_dl qn_dl nb_dl vdd 0 div2_latch",
              "xs_dlbias nb_dl nb_dl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "i_dl vdd nb_dl 20u", f"vd_dl d_dl 0 {div2_cm:.4f}", f"vckh_dl ckh_dl 0 {vdd}", f"vckl_dl ckl_dl 0 {vdd - CLOCK_SWING}",
              "cqp_dl qp_dl 0 5f", "cqn_dl qn_dl 0 5f"]
    for stage in ("div2_conv_in", "div2_conv_b1", "div2_conv_b2"):
        lines += [f"xs_{stage} inp_{stage} inn_{stage} out_{stage} nb_{stage} vdd 0 div2_conv",
                  f"xs_{stage}_bias nb_{stage} nb_{stage} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
                  f"i_{stage} vdd nb_{stage} 20u", f"vinn_{stage} inn_{stage} 0 {div2_cm:.4f}", f"cout_{stage} out_{stage} 0 5f"]
    lines += [f"vinp_{stage} inp_{stage} 0 {div2_cm:.4f}" for stage in ("div2_conv_b1", "div2_conv_b2")]

    # tspc8: evaluate (a high) and output stage (clk high), its inverters
    lines += ["xs_tclk clk_tclk q_tclk vdd 0 tspc8_toggle", f"va_tclk xs_tclk.a 0 {vdd}",
              "xs_tq clk_tq q_tq vdd 0 tspc8_toggle", f"vclk_tq clk_tq 0 {vdd}", "cq_tq q_tq 0 2f",
              "xs_t8 0 fb_t8 vdd 0 tspc8", "xs_t8load fb_t8 fbl_t8 vdd 0 pfd_inv wn=0.65 wp=1.3 l=0.15", "cfb_t8 fb_t8 0 15f"]

    # pfd input buffer into its next stage
    lines += ["xs_pfd a_pfd y_pfd vdd 0 pfd_inv wn=0.65 wp=1.3 l=0.15", "xs_pfdload y_pfd y2_pfd vdd 0 pfd_inv wn=0.65 wp=1.3 l=0.15"]

    # vcobuf with its inputs at the tank's common mode
    lines += ["xs_vb ip_vb ip_vb op_vb on_vb nb_vb vdd 0 vcobuf", "i_vb vdd nb_vb 20u", f"vip_vb ip_vb 0 {buffer_cm:.4f}",
              "cop_vb op_vb 0 40f", "con_vb on_vb 0 40f"]

    swept = {
        "conv_in": ["xs_conv_in.ap", "xs_conv_in.an"], "conv_c": ["xs_conv_c.bp"], "conv_d": ["xs_conv_d.c"],
        "conv_e": ["xs_conv_e.d"], "conv_f": ["xs_conv_f.e"], "conv_g": ["xs_conv_g.f"], "conv_out": ["xs_conv_out.g"],
        "div2_conv_in": ["inp_div2_conv_in"], "div2_conv_b1": ["xs_div2_conv_b1.swing"], "div2_conv_b2": ["xs_div2_conv_b2.swingb"],
        "tspc_clk": ["clk_tclk"], "tspc_q": ["xs_tq.b"], "tspc_inv": ["xs_t8.q1"], "tspc_buf": ["xs_t8.q3b"], "pfd": ["a_pfd"],
    }
    for stage, nodes in swept.items():
        if servo:
            # a gain of 10 around the stage leaves its output within a few mV of vdd/2
            sign, centre = ("-", div2_cm) if stage in NONINVERTING else ("+", 0.95 * vdd / 2)
            lines += [f"b_{stage}_{n} {node} 0 v = {centre:.4f} {sign} 10*({OUTPUTS[stage]} - {vdd / 2:.4f})"
                      for n, node in enumerate(nodes)]
        else:
            lines.append(f"e_{stage} f_{stage} 0 vsw 0 1")
            lines += [f"voff_{stage}_{n} {node} f_{stage} 0" for n, node in enumerate(nodes)]
    return "\n".join(lines) + "\n", swept


OUTPUTS = {
    "latch": "v(op_ql,on_ql)", "div2_latch": "v(qp_dl,qn_dl)", "vcobuf": "v(op_vb,on_vb)",
    "conv_in": "v(xs_conv_in.bp)", "conv_c": "v(xs_conv_c.c)", "conv_d": "v(xs_conv_d.d)", "conv_e": "v(xs_conv_e.e)",
    "conv_f": "v(xs_conv_f.f)", "conv_g": "v(xs_conv_g.g)", "conv_out": "v(out_conv_out)",
    "div2_conv_in": "v(xs_div2_conv_in.swing)", "div2_conv_b1": "v(xs_div2_conv_b1.swingb)", "div2_conv_b2": "v(out_div2_conv_b2)",
    "tspc_clk": "v(xs_tclk.b)", "tspc_q": "v(q_tq)", "tspc_inv": "v(xs_t8.c2)", "tspc_buf": "v(fb_t8)",
    "pfd": "v(y_pfd)",
}


def quad_children(folder):
    """The quad's latch and converter subcircuits from its schematic, for the stage copies. The benches' netlist
    holds the drawn quad flat, so these copies carry no wiring of their own."""
    text = QUAD_SCHEMATIC.read_text()
    children, count = re.subn(r"^\.subckt quad .*?^\.ends quad\b[^\n]*\n", "", text, flags=re.S | re.M)
    if count != 1 or ".subckt quad_latch " not in children or ".subckt quad_conv " not in children:
        raise SimulationError(f"{QUAD_SCHEMATIC} has no quad, quad_latch or quad_conv subcircuit to copy")
    path = folder / "quad_children.sp"
    path.write_text(children)
    return path


def crossing_noise(corner, vdd, latch_cm, div2_cm, buffer_cm):
    """rms noise voltage of every stage's output with its input held at its static crossing, integrated over
    1 kHz to 100 GHz (V), and the output densities in V^2/Hz.

    Divided by the stage's slew in the chain run, this gives each edge's jitter as an upper estimate: a
    switching stage passes its crossing in a few picoseconds, far shorter than the settling time of the
    steady-state noise that is integrated here. Flicker above 1 kHz is in the integral and is spread as white."""
    body, swept = stage_deck(vdd, latch_cm, div2_cm, buffer_cm)
    outputs = {stage: OUTPUTS[stage] for stage in swept}
    # The crossings come from one operating point with every stage in its servo. A DC sweep of the input
    # falls back on gmin stepping at every point under the kit's HSPICE compatibility mode, and a slow
    # ramp in a transient costs as much again.
    servo, _ = stage_deck(vdd, latch_cm, div2_cm, buffer_cm, servo=True)
    raw = "budget_crossings_op.raw"
    (corner.folder / raw).unlink(missing_ok=True)
    held = {stage: nodes[0] for stage, nodes in swept.items()}
    children = [quad_children(corner.folder)]
    control_run(corner, "budget_crossings_op", servo,
                ["op", f"write {raw} {' '.join(f'v({node})' for node in held.values())} {' '.join(outputs.values())}"],
                children)
    point = read_ascii_raw(corner.folder / raw)[0]
    trips = {}
    for stage, node in held.items():
        trips[stage] = float(point[f"v({node})"][0])
        output = float(point[outputs[stage].lower()][0])
        if not (0.05 * vdd < trips[stage] < 0.95 * vdd and abs(output - vdd / 2) < 0.05 * vdd):
            raise SimulationError(f"stage {stage} found no crossing: input {trips[stage]:.3f} V, output {output:.3f} V")
        corner.note(f"stage {stage}: input crossing at {trips[stage]:.4f} V, output at {output:.4f} V")

    before = [f"alter voff_{stage}_{n} dc = {trips[stage]:.6f}" for stage, nodes in swept.items() for n in range(len(nodes))]
    analyses = [(stage, expression, "vsw", NOISE_SWEEP, []) for stage, expression in OUTPUTS.items()]
    spectra = noise_spectra(corner, "budget_crossings_noise", body, analyses, before=before, includes=children)
    result = {}
    for stage, plot in spectra.items():
        device_totals(plot)
        f, density = plot["frequency"], plot["onoise_spectrum"]
        result[stage] = (float(np.sqrt(integrate(f, density, f[0], f[-1]))), f, density)
    return result, trips
