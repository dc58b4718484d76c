"""Tall-row static CMOS cells for IHP SG13G2."""
