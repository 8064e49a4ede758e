# golref

golref is a self-calibrating incremental delta-sigma monitor ADC on IHP SG13G2 whose bandgap reference is built into the converter. Capacitively biased npn13G2 charges are dumped straight into the first integrator, so the converter needs no reference buffer and no decoupling capacitor.

This repository is being built up block by block. The sign-off command `signoff` is a tool that the project needs; only its last line SIGNOFF PASS means signed off.

## Set-up and tests

    bash .ci/run          # installs what it uses, runs the unit tests and the sign-off
    make convert          # one conversion at typical, prints the code
