"""Baciq: second-order complex bandpass switched-capacitor delta-sigma modulator with I/Q path swapping.

loops: the reference (cross-coupled) loop and the swapped loop charge by charge; search: the coefficient search
(`python3 -m baciq.search`); spectrum: the measurement of SNDR, tone level and image rejection; post_modulator:
the transistor modulator run's post-processing (`python3 -m baciq.post_modulator`).
"""
