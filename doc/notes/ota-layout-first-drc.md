# OTA layout: first DRC run

The first GDS from the layout script had four kinds of violation, all in the script's helpers.

| Rule | Cause | Fix |
|---|---|---|
| li.3 | the li of each guard ring side stopped 0.04 um short of the corner, leaving a 0.08 um gap to the next side | the vertical sides of the li ring run over the corners |
| m3.6 | a trunk with a single via was a 0.4 um square | every trunk reaches 0.5 um past its last via |
| psdm.1 | the resistors' own psdm ended 0.3 um from the ring's | one psdm covers the whole inside of the resistor ring |
| licon.2, ct.2 | contact rows centred on a half-grid point were rounded edge by edge, so some contacts grew and their spacing shrank | row origins are snapped to the 5 nm grid before the contacts are placed |
