"""Huixt interposer channel: RLGC description, ladder generator, analytic network and checks."""
