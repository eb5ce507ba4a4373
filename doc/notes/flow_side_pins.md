# Sequencer pins beside a power strap

In the first run of the sequencer through the stock flow, the detailed router stopped improving at 4 violations, all met3 spacing between VSS and the pins row[2], row[10], word[7] and word[47] on the right edge of the 98.4 um die. The sixth iteration ended at 4, and the seventh had run for over four minutes when the run was stopped.

The platform's power grid places its met4 straps at a pitch of 27.14 um, so on this die the last strap lies about 1.3 um inside the right edge. Its via stack down to the met1 rails has met3 landing pads at x = 97.14 um, within spacing of the met3 pins that the pin placer had put on that edge.

The pins are now kept off the side edges (PLACE_PINS_ARGS in flow/config.mk), so every pin is on met2 at the top or bottom edge. The router then reached 0 violations in its fourth iteration, and the whole flow takes under 5 minutes of one core.
