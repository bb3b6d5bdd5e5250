"""alertbias sizing, measurement and model code."""
