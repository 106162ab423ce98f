"""Deliberate test bugs (faults), applied by tests to copies, never to the product; one module per check."""
