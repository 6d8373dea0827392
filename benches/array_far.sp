DERSA channel at the far end of its VSSA strap, every further channel of the array active at full scale

.include array.inc

* the rest of a 1024-channel array, at full scale on the victim's strap
.param active=1023
