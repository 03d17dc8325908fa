# Start-up of the row bias

Nothing in bias_row or bias_tap is self-biased. The reference reaches every
line in one pass: iref sets the row's outputs, the group current sets the tap's
pfet copies, and those set the nfet-made lines and the sinks behind the pfet-made
lines. No branch has a state with zero current while the reference flows.

The start-up bench (benches/startup.sp, row start_up) runs bias_row, the tap of
group 0 and one column in auto-zero, each copy on its own supply. The supply
ramps from 0 to vdd in 10 us. The reference arrives through a pfet mirror on
that supply, once on time and once 5 us after the supply is up, and in a third
case an ideal 10 uA source drives iref from t = 0. Each copy is compared with a
steady copy on the same kind of reference, because the bench mirror runs a few
percent below 10 uA and that alone moves vcasn by up to 10 mV. A copy has
started once every bias line is within 10 mV of the steady copy's and the
auto-zeroed output within 10 mV of VCM. startup_us is the slowest of the three
cases, and iref_above_vdd_v the highest v(iref) - v(vdd) in any of them.

| Corner | On time (us) | Late (us) | Before the supply (us) | iref above vdd (V) |
|---|---|---|---|---|
| tt | 0 | 2.28 | 0 | 0.49 |
| ss_hot | 0.25 | 2.65 | 0.85 | 0.49 |
| ss_cold | 1.28 | 2.82 | 0 | 0.61 |
| ff_cold | 0 | 1.97 | 0 | 0.48 |

Times count from the end of the ramp (on time, before the supply) or from the
late reference's arrival, against 5 us allowed. Figures from `signoff sim` of
the startup bench at each corner on the schematic.

The late case is the slow one, because every line waits at a rail until the
reference arrives and the tap's timer then spends about 1.3 us in boost and
another microsecond with the filters shorted (doc/notes/bias-line-start-up.md).
The bench does not cover a reference that drops out and returns while the
supply stays up. The timer stays charged then, so the lines recover through
their filters alone. We estimate about 12 us for vbn, four time constants of
its filter, but this case was not run.
