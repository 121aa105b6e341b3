"""intra-therm layout and post-processing."""
