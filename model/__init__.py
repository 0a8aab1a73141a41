"""kitreg behavioural model: error budget, PSRR fit and noise measurement."""
