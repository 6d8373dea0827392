# Implant spacing across a shared guard ring

The two pull-down NMOS of the level shifter (nfet_g5v0d10v5, W 2 um) sit in generator guard rings that share one side, the east ring drawn without contacts on that side. At a centre pitch of 2.13 um, where the two rings' tap strips coincide exactly, Magic's full DRC reported hvntm.2 (HVNTM spacing 0.7 um) between the devices. The medium-voltage n+ implant grows 0.185 um around each diffusion, so the two implants came 0.68 um apart across the 0.29 um tap.

The pitch is now 2.17 um. The two tap strips overlap by 0.25 um and still form one side, and the implants are 0.72 um apart.
