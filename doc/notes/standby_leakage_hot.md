# Standby current at ff_hot

The load bench gave 6.0 uA of standby current at ff_hot against the 1 uA stretch row. An operating point of the macro with done high and every sequencer output at its parked level (ff, 1.98 V, 105 C, schematic) put 1.76 uA in the selectline switch, a w=20 l=0.15 pfet that is off with 1.98 V across it once sl is parked at vssa. The next largest off devices were the sense output pfet (75 nA), the rail cut switch (33 nA), a column select inverter (7.8 nA) and the precharge inverter's pfet (5.7 nA), all at l=0.15.

Each of these is now at l=0.25, which leaks about fifty times less at ff and 105 C. The selectline switch went to w=32 to keep its drop near 1 mV (1.08 mV at ss_cold and 1.24 mV at sf_cold in the wordline bench, schematic). The operating point also showed currents of several uA through the timing unit and the sense amplifier's logic, which come from latches left half-set by the operating point and not from leakage, so the stretch row is judged on the load bench's transient.

With these changes the load bench at tt (extracted read core) still gave 10.4 nA at 3 to 5 us after done and 7.4 nA at 5 to 5.9 us. The sense inputs were left floating after done and decayed over tens of microseconds, and the reference input kept the sense amplifier's pfet mirror drawing current from vdda. column_mux now parks both sense inputs at vssa while rd_en is low. The load bench then gave 2.3 nA at tt and 14.0 nA at ff_hot, and the two windows agreed within 0.6 nA (extracted read core, checkerboard word).
