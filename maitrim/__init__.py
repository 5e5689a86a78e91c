"""Model, measurements and trim procedure of the Maitrim DAC."""
