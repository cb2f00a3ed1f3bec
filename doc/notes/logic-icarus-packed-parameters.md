# Sequence masks in Icarus

The first cut of the PRBS generator and checker held the 128 sequence masks in a packed two-dimensional localparam (`logic [127:0][12:0]`). Verilator and Yosys read it, but Icarus 13 stops with "packed array parameters are not supported yet", so the reset test could not compile. The masks are now one flat 1664-bit localparam, and mask k is the part select `[13*k +: 13]`. The function that builds them uses a flat vector for the same reason.

Icarus also prints "constant selects in always_* processes are not fully supported" for these files and makes the process sensitive to the whole vector. That changes no result, and `benches/logic_reset.sh` drops only that message from the compiler log.
