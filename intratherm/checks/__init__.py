"""Layout checks that intra-therm runs on its own GDS, beside the kit's DRC and LVS."""
