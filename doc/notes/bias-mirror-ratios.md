# Bias mirrors 25% off their ratio

Seen: the OTA's tail and top sources, made by scaling the width of the bias
device, carried up to 25% more or less current than their ratio (DC operating
point of the OTA and bias block bench at tt, schematic; block benches run
while designing are not kept in the project).

Cause: the SKY130 transistor models are binned by width, so a device twice as
wide is not twice the current of its reference.

Fix: every ratioed device is the bias unit repeated (same finger width and
length, m units). Matched pairs stay separate instances, because copies made
with m share one mismatch draw.
