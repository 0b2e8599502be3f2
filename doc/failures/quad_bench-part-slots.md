# quad bench: parts slots shorter than the new amplifier's and delay's recovery

## Seen
With the rebuilt mon_ta and mon_dly, the parts run's tables moved with its slot timing (tt, mismatch sample 2,
run outside signoff while designing). Slots of 1.7 ns, with arm low for 0.4 ns, put mon_ta's output difference
8.4 ps away from its value after 4.7 ns of arm low, and the chop-1 output at offset trim code 0 read -38, -78 and
-88 ps in three runs whose slots differed only in timing. mon_dly's differential delay at code 63 read 96.30 ps
after 2 ns slots and 96.73 ps after 4 and 8 ns slots. At ss the amplifier's outputs had not risen 1.1 ns after its
inputs, so a 1.3 ns release gave no output edge at all.

## Cause
Both parts keep a memory of the previous conversion. mon_ta recovers within about 1 ns of arm falling at tt, and
mon_dly between 1.2 and 3.2 ns after its lines fall. The logic leaves at least 25 ns between conversions, so the
bench must read both parts recovered.

## Fix
mon_ta's slots are 2 ns with arm low for 0.7 ns, and mon_dly has slots of its own of 6 ns with its lines low for 5.2
ns. At ss every slot time after the first input edge is stretched by 1.5. Two quick runs of each part alone, with
slots of growing length, show the remaining error after a cell changes. With later builds of both cells the
amplifier's output difference after 0.7 ns of arm low was 0.17 ps from its value after 4.7 ns (0.04 ps at the
input), and the delay no longer depended on its slot at all.
