"""Model bench of belpac: block characterisation, the real-number model in Icarus, and the transistors per code."""
