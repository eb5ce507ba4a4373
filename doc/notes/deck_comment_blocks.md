# Block names in deck comments

The command benches add the schematic of every block that signoff's netlist leaves out and that the deck names. The search also read comment lines, so a generated include whose first line names the column it was characterised on pulled the column's schematic into a deck that did not use it. The test of the read-path deck assembly failed on that extra include once the stored state named otp_column in its run line. Comment lines are now left out of the search.
