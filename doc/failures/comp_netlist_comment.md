# comp_fine: size comments read as subcircuit names

## Symptom

The first comp testbench stopped at once with the message that comp_fine uses a subcircuit named buffer.

## Cause

The size note after each device was written after a `*`. ngspice only takes `*` as a comment at the start of a line, so the last word of the note became the subcircuit name of the instance.

## Fix

Notes beside a device now follow a `$`, which ngspice reads as an inline comment.
