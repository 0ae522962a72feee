"""Production trim of the loop: C_INT from the open-loop bitstream, then the C_FB search."""
