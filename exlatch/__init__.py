"""Exlatch: a radiation-hardened cell library for IHP SG13G2."""
