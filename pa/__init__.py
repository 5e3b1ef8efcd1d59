"""Scripts of the broadband transmit PA: measurements, bench post scripts and the output-match calculator."""
