"""Waveform measurements shared by the proquad benches."""
