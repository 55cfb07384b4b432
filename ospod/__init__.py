"""ospod: the data-byte slice of a DDR4-style POD interface on IHP SG13G2 (model, benches and measurements)."""
