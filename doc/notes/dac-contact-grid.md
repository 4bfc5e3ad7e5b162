# Contact spacing lost to grid snapping in the DAC layout

The first GDS of the DAC array failed both DRC decks on contact spacing: KLayout reported licon.2 and ct.2, and Magic mcon.2, in the tap strips and in the switch column of every steering cell.

Cause: layout/dac.py centred each row of contacts in its strip, so the first centre could fall between two 5 nm grid points.
Every contact was then snapped on its own, and neighbours that rounded in opposite directions came out 0.165 um apart (licon, rule 0.17) or 0.185 um (mcon, rule 0.19).
The switch pair's DUMP side also had two mcons at 0.34 um pitch, under the 0.36 that mcon.2 allows.

Fix: the first centre of a row is snapped to the grid before the pitch is stepped, so every contact of a row rounds the same way, and the DUMP side of the switch pair takes one mcon.
