# Generator well boxes that overlap

The inverter's NFET and PFET are stacked in one column of the level shifter, and each generator cell carries its own well box: p-well 0.18 um outside the NFET's tap ring, n-well 0.18 um outside the PFET's. After the VSS rail was raised by 0.035 um the NFET moved with it and its p-well box overlapped the PFET's n-well by 0.035 um. Magic keeps one well in any place, so the n-well then enclosed the PFET's n-tap by only 0.145 um, and the full DRC reported diff/tap.10 (N-well overlap of N-tap 0.18 um).

The PFET is now placed 2.775 um above the NFET, where the two well boxes meet edge to edge, and the VDD rail on its ring moved with it from 9.955 to 9.99 um.
