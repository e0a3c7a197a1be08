"""oshcyc: 10-bit cyclic ADC on IHP SG13G2."""
