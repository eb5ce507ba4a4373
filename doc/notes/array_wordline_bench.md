# Wordline bench measures

The first wordline runs printed wlr_start_us = 10.6 at ss_cold and wl_rise_ns = 2401 at ff_hot (schematic). The start measure looked for the last time wlr left a 5 mV band over the whole run, so it caught the row changes after rd_en, and its reference level was taken just before rd_en, when the rail might still be moving. The rise measure found the wordline crossing its 10% level on the way back from the coarse dump, one row earlier. The start is now measured against the settled read level and only before rd_en, bias runs for 4 us before rd_en, and the edges are searched from the row change on. The read-level window had also straddled a row change and now ends 100 ns before it.
