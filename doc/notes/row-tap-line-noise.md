# Tap lines and row noise

Seen: with a tap's seven bias lines drawn like the phase lines, 0.3 um of
met2 (146 Ohm from tap 7 to column 255), the row noise came to 25.1 uV rms
against its limit of 25 uV. The lines' own resistance gave 12.5 uV of it,
the vcasn line 9.2 uV at auto-zero alone (row_noise at tt, schematic).

Cause: a line's thermal noise reaches the OTA's bias gates at the far column
with only the columns' gate capacitance along the line to filter it, so it
spreads far beyond the OTA's bandwidth. The tap's filters sit at the other
end of the line and do not help.

Fix: the tap's lines are 2 um of met2 (22 Ohm to column 255). They then
added 4.7 uV and the row noise fell to 22.1 uV. With the tap as it stands
now the row noise is 20.2 uV, of which the lines give 4.5 uV (row_noise at
tt, schematic). The figure is set by the line's resistance, so a narrower
line needs a layer of lower sheet resistance to keep it.
