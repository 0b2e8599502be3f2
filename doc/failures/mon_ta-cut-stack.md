# mon_ta: a late in1 slower than a late in2

## Seen
At ss the input difference of -24 ps came out of the selection as -27 ps, while +24 ps came out as +24 ps, so the gain sweep's first segment was 20 % steeper than the rest.

## Cause
The gate that ends the boost had one series stack, in1 at its top and in2 at its bottom. An input arriving last at the top device sees cut fall through its gate-drain capacitance, and one arriving last at the bottom does not, so a late in1 was slowed and a late in2 was not.

## Fix
The pull-down is two stacks in opposite order, each of half the width. The same ss run then took -24 ps to -24 ps within 0.4 ps.
