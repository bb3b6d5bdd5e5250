"""Error and noise model of alertbias"""
