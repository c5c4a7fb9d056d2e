"""Measurements on ngspice wrdata output."""
