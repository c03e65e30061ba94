"""helm-current measurements, design procedure and model fitting."""
