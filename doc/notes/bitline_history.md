# Unselected bitlines and sense input settling

An unselected bitline charges towards vdda through its cell while its row is on. In readpath (schematic, tt) that charge landed on sin at each column change, and sin took longer than the precharge phase to come within 5 mV of its final level. The column multiplexer now parks every unselected bitline, through a transmission gate on the inverted select, on a diode near the sense input's level. A newly selected bitline then starts near its read level, and sin settled within about 100 ns in the same run. The park diode first ran on the unselected cells' own current, and now on a quarter of the timing bias, since an unselected column has no selectline (Supply current of the parked columns).

The first settling measure also counted a dip of about 5 mV on sin during evaluate, caused by the decision node pulling the mirror drain down. That dip is not a settling error. The measure now looks for the last time outside the 5 mV band within precharge, and counts the whole cycle only when sin is still outside the band at the end of precharge.
