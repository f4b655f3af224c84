"""Matched layout primitives for the SKY130 5 V devices, and the dac10 current-cell array."""
