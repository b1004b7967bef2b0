Every file in this folder is a cut-down case made by hand in the shape of a
signoff run folder of gumlock and of the tables beside it, not a real run.
The values are those of a signoff run, with its printouts and texts cut short.
