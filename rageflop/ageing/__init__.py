"""Threshold shifts of the pMOS devices and the corners that carry them."""
