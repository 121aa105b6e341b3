"""Post-processing of bench outputs."""
