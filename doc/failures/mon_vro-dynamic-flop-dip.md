# mon_vro: conversion ended on the first fast edge

## Seen
In tt runs of the digitizer alone, conversions ended on the first or second fast-ring edge whatever the time difference, and the coincidence flop's output dipped at every fast edge.

## Cause
The coincidence and count-enable flops were dynamic: on each clock edge the output stage starts on the precharged node before stage 2 has discharged it, so the output dips. The dip set the latch that holds done.

## Fix
Both flops are now static master-slave flops. The counter flops stay dynamic, with stage 2 stronger than stage 3 so that their outputs do not dip either. The digitizer then read 63 at zero time difference, 127 with over at +70 ps and 0 with over at -70 and -90 ps (tt, mon_vro alone).

## Now
The rebuilt mon_vro has no such latch. Its coincidence flops are TSPC flops whose output is low until a catch, and a clock edge never lifts a low output, so a dip cannot end a conversion.
