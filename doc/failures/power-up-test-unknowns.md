# Power-up test counted every output as unknown

## What failed

The first run of the power-up test (benches/logic_reset_tb.sv) in Icarus 13 reported 80000 unknowns, which is every output of all four receivers at every one of the 4000 samples. Probes of the same nets at 5 ps showed each output at a clean 0 or 1.

## Cause

The test packs the outputs of the four receivers into one 20-bit vector and read each bit with `$isunknown(outputs[5 * code + bit_index])`. In Icarus 13, `$isunknown` of a bit-select returns 1 whenever the index is an expression rather than a constant or a plain variable. This was seen on nets and on variables alike.

## Fix

The test copies the bit into a one-bit variable and compares it with both levels (`!== 1'b0 && !== 1'b1`). The model then gives 0 unknowns. A copy of the decoder with out_sw_en left undriven gives 16000, which is that output at four codes and 4000 samples, and the case undriven_output in tests/test_logic_script.tcl expects exactly that count.
