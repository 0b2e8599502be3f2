import numpy as np

from measure.spice import SimulationError

from .runs import device_totals, noise_spectra

GROUPS = {"xcp": "pump", "xbias": "bias", "xlf": "filter"}
SWEEP = "dec 10 1e3 1e10"


def deck(vctrl, vdd):
    loads = "\n".join(f"xload_{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
                      for name in ("ib_vco", "ib_buf", "ib_quad", "ib_div", "ib_mon"))
    return f"""vsupply vdd 0 {vdd}
iiref vdd iref 20u
riref vdd iref 10meg
venable en 0 {vdd}
xbias iref en ib_cp ib_vco ib_buf ib_quad ib_div ib_mon vdd 0 bias
* the other blocks' bias inputs
{loads}
* both switches on, as during the reset pulse in lock
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vpreset preset 0 0
xcp up upb dn dnb vctrl preset vc_low vc_high ib_cp vdd 0 cp
xlf vctrl 0 lf
* vctrl held at the lock point; hsense reads the short-circuit noise current as a voltage
vhold hold 0 {vctrl:.6f} ac 1
vsense hold vctrl 0
hsense sense 0 vsense 1
"""


def vctrl_noise(corner, vctrl):
    """Short-circuit noise current into vctrl (A^2/Hz) of the pump, its bias and the filter, with both
    pump switches on and vctrl held at the lock point."""
    plot = noise_spectra(corner, "budget_pump_noise", deck(vctrl, corner.vdd), [("vctrl", "v(sense)", "vhold", SWEEP, [])])["vctrl"]
    totals = device_totals(plot)
    groups = {name: np.zeros_like(plot["frequency"]) for name in GROUPS.values()}
    for path, values in totals.items():
        top = path.split(".")[1] if "." in path else path
        # the bench's iref source resistance and bias loads count with the bias
        if top.startswith("xload_") or top == "riref":
            top = "xbias"
        if top not in GROUPS:
            raise SimulationError(f"noise generator {path} belongs to no block of the loop")
        groups[GROUPS[top]] += values
    whole = sum(groups.values())
    if np.max(np.abs(whole / plot["onoise_spectrum"] - 1)) > 0.01:
        raise SimulationError("the pump run's device noise does not add up to its total")
    return plot["frequency"], groups
