# Loop bench read a negative loop gain

Seen: the first loop run at tt (schematic) stopped in the post script ("loop gain is not
positive at low frequency") on the gain-4 loop held at mid-scale.

Cause: the sweep started at 1 kHz. In the transfer states the 1 GOhm that
gives sum its DC level adds a pole near 110 Hz, and the OTA's dominant pole is
near 1 kHz, so at the first point the loop had already turned past -90
degrees. The post script refuses such a start, because it cannot tell it from
positive feedback.

Fix: the sweep starts at 1 Hz, below both poles.
