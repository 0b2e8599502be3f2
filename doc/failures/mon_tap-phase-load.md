# mon_tap: phase edges moved by the selection

## Seen
The quad mismatch bench found the rising edge of a phase about 9 ps late at tt (extracted quad, 200 fF lane load) whenever mon_tap's selection gates connected it to a comparator. Its falling edge did not move. The idle monitor leaves sel at 0, so I and Q kept the extra load after calibration, and the trims were set under one loading while the receiver saw another. The mid-code spacing at tt was 7.7 to 13 ps, mostly from this.

A testbench of four identical CMOS drivers into 200 fF with mon_tap attached showed the same at tt. Over the 32 states of sel, pol, arm and mon_en, each phase's rising edge moved by up to 12.7 ps and its falling edge by up to 14.1 ps.

## Cause
Each phase drove two 12/24 um transmission gates directly. A gate that was on added the comparator node, the other three gates' junctions and the pair inputs to that phase's load, so the load followed sel.

## Fix
Each phase now enters mon_tap through its own buffer, a NAND2 with mon_en followed by three inverters, and the selection gates sit behind the buffers. The quad sees one identical gate load per phase (2/4 um, about 9 fF) whatever the selection. With mon_en low the NAND outputs are held high, so nothing behind them toggles and the idle current stays at leakage. A NAND and one inverter were tried first, but they could not drive the gates and the comparator node (about 150 fF) to full swing at 5 GHz.

In the same testbench no phase edge now moves by more than 0.001 ps over the states of sel, pol and arm. Switching mon_en moves every edge by 0.2 ps or less, in the same direction for the four phases.

The buffers add about 135 ps to both lines at tt. The pairing bench at tt then found one re-arm instant of 128 at which the start line fired 80 ps late, which we read as the arm retiming flop resolving slowly when arm lands at its clock edge.

The rebuilt front end replaced these buffers with one differential preamplifier per phase, and its own bench times the lane load between en high and low (failure note "the input dividers load the lanes while the monitor runs").
