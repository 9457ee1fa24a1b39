"""Bit-by-bit link model of the almeye read path."""
