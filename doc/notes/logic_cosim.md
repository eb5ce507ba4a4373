# Sequencer co-simulation

A wrapper with one 86-bit output vector did not build. `ngspice vlnggen` stopped in g++ with "macro VL_DATA passed 5 arguments", because Verilator holds a port wider than 64 bits as an array and the macros of the vlnggen shim take scalar ports only. The shim also reads each bit through a 32-bit shift, which would misread bits 32 to 63 of a 64-bit port. The outputs are now three vectors of 22, 32 and 32 bits.

Verilator lists the ports in its header by width class (8, 16, then 32 bits), not in the declared order. A trial build with 16, 6 and 32-bit outputs put the 6-bit vector first in the generated outputs.h. All outputs are now in the 17 to 32-bit class, and rtl/build.mk compares outputs.h with the order that benches/sequencer.inc expects, so a changed wrapper fails the build instead of scrambling the bits.

vlnggen exits with status 0 when Verilator or g++ fails, and for sources that end in .sv it names the library `.so`. Both showed in the first builds. rtl/build.mk checks that the library exists, renames it, and prints the tail of the log when it is missing.

A dac_bridge with an 86-wide vector of `%vd` outputs made ngspice 45 stop with "realloc: can't allocate -2147483648 bytes", first in a small deck around benches/sequencer.inc. A bare deck with one dac_bridge failed the same way at 86 outputs and ran at 70. The outputs of benches/sequencer.inc are now ground-referenced.

When d_cosim cannot load its library it prints "d_cosim failed to load simulation binary", holds every output low and lets the run finish, and ngspice still exits with status 0. This was seen with the library moved away. The smoke test fails on that message, and signoff voids such a run.
