# Model stopped after the damping move

## Failure

After the damping arrays moved to the second nodes of both biquads, the model bench stopped at tt with "biquad1 xdampi_1 has inputs and outputs outip outin outin outip, not v1ip v1in v1in v1ip".

## Cause

The model reads the unit counts from the netlists, but its table of arrays and its node equations still placed the damping arrays on the first nodes.
The count reader checks each instance's nets against that table, so it refused the moved arrays instead of counting them on the wrong node.

## Fix

The array table in benches/lib/model.tcl and the connections in model/complex_filter.sv now put the damping arrays on the second nodes.
The model bench at tt then read 10.357 dB against 10.298 dB on the transistors.
