PISCO noise in integrate (a deck for tests/test_plots.py: only its includes are read)
.include ../cells/pisco_chan.spice
.end
