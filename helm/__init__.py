"""helm-current measurements and the amplifier design procedure."""
