* ==============================================================================
* pad_esd.spice - bond pad estimate and kit ESD diodes
* ==============================================================================

* The kit's bondpad model is empty. The pad plate is a metal-to-substrate
* parasitic, not a MIM device, so it is estimated with cparasitic, which
* also carries the kit's 10% corner spread of parasitic capacitance. The
* diodes give 47 to 51 fF between 2.0 and 2.5 V at tt, so the plate takes
* the rest of the 200 fF.

.subckt pad_esd pad vcc vss
xesdvdd  vcc pad vss  diodevdd_2kv             $ pad to vcc clamp
xesdvss  vcc pad vss  diodevss_2kv             $ pad to vss clamp
xplate   pad vss      cparasitic    c=150f     $ 200 fF less 49 fF of diodes at 2.25 V
.ends pad_esd
