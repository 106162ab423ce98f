"""Deliberate test bugs (faults), each applied by a test to a copy, never to the product: one module per check that must catch them."""
