# Channel VSS against the generator's ground

The channel units and the generator diodes have their sources on VSSA but their bulks on VSS, in the schematics and in both drawn cells. In an array every channel's VSS carries its own cathodic current and its neighbours', while the generator's VSS does not, so a channel's units see a body bias that its generator diodes do not. A rise of VSS lowers the units' threshold, and the cathodic phase, in which the channel's VSS carries the electrode current, delivers more charge than the anodic phase.

The shared-return bench first tied the generator's VSS to the channel's shared return, so the body term cancelled and the nominal imbalance read 10.1, 6.4 and 13.6 pC (tt, slow_cold, fast_hot) at 0.45 Ohm. With the generator on its own ground, as it sits in an array, the same case gives 25.1, 21.8 and 27.5 pC while the channel's VSS rises by 5.4 to 5.5 mV in the cathodic phase, and the worst of 30 mismatch samples is 46.1 pC (fast_hot). The bench now places the generator apart.

The term costs 3.5 to 3.8 pC of imbalance per mV of cathodic rise, so the channel's VSS rise in the cathodic phase is budgeted in the README (section Array use). Units and diodes in an isolated p-well over deep n-well tapped to VSSA would remove the term, which changes both drawn cells and is left for their next redraw.
