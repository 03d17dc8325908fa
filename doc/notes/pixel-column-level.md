# Column reset level too high for S_in

Seen: with a wide follower (W 20, L 1) the column reset sat at 0.79 V at
ss_cold and 0.96 V at tt (pixel, column line and sink bench, schematic, not
kept in the project), where both halves of a standard-Vt S_in are off at
1.62 V.

Cause: a 1 us soft reset with the gate at vrst leaves the photodiode at 1.36 V
at ss_cold, well above the 1.05 to 1.10 V that the plan assumed, and a wide
follower in weak inversion drops only about 0.55 V below it.

Fix: a short, narrow reset device and follower (W 0.42 and W 1, L 0.15) bring
the column reset to 0.59 V at ss_cold and 0.90 V at ff_cold (column bench,
schematic), and S_in was made an lvt TG (see the note on the network's
switches).
