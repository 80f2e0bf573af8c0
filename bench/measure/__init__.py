"""Measurements of the giquart benches: PRBS generation and comparison, eye width, energy, ngspice output."""
