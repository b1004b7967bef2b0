Every log in this folder is a cut-down case made by hand in the shape of a
block bench's ngspice log, not a real run. The tests write each run folder's
deck header from the limits file's corners.
