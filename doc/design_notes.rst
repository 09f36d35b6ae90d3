Design notes
============

Each design failure met while building the slice is kept here: what was seen, the cause and the
fix. Figures are from schematic (transistor) simulation unless a note says otherwise.

