# Contacts on abutting guard rings

The five channel units sit in guard rings from the kit's generator at a pitch of 5.43 um, so neighbouring rings share their east and west sides. With the generator's own contacts on each ring's south side, Magic's full DRC found 8 mcon spacing errors (mcon.2, 0.19 um) in the tile. At every shared corner the contact strips of two rings ended 0.02 um apart, because each strip is laid out for its own ring alone.

The rings are now drawn without south contacts, and one mcon strip under the VSS rail contacts the south sides of all five rings. The tile and three abutted tiles have no DRC error.
