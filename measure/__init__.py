"""Extractors for VGA testbench results."""
