"""betal, a self-calibrating 915 MHz differential band-pass filter on SKY130."""
