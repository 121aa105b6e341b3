"""Post-processing of the bench outputs: the figures that sign-off compares with its limits."""
