"""icdqlink: the project's own measurement code, calibration scripts and model (Python)."""
