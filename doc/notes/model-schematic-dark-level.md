# Model agreement on the schematic at 1.8 V

Seen: the model bench on the schematic at tt missed model_agreement at 1.8 V (2.31 mV, every
level off by 1.5 to 2.3 mV in the same direction), and agree_lp_mv was 2.39 mV, while at 1.62 V the
same run gave 0.34, 0.11 and 0.22 mV for agree, agree_g2 and agree_lp (`signoff sim` of the model
bench with --schematic, folder build/signoff/sequencer_model).

Cause: the frame deck's dark output at gain 4 is 2.0 mV on the schematic at 1.8 V, against 0.10 mV
for the dark frame of the transistor column run. The model takes each range's fixed charge on sum
from that dark output, so every level inherits the difference. At 1.62 V the two decks agree
(0.13 and 0.12 mV). Moving the frame deck's end of SAMPLE from 0.3 us to 3.0 us after its start
gave the same 1.9986 mV to five digits, and the bias lines stay flat through the run, so a late
start or a bias that is still settling is not the cause. The difference between the decks that
leaves the dark level 1.9 mV apart on the schematic at 1.8 V is not found yet.

On the extracted core the two decks agree: the frame deck gives -0.63 mV and the column -0.69 mV,
and the same bench (extracted core, tt, 1.8 V, folder build/signoff/sequencer_model_ext) gave
agree 0.37 mV, agree_g2 0.12 mV and agree_lp 0.48 mV. The sign-off runs the model on the extracted
core, so its rows are met there. No fix was made to the decks.
