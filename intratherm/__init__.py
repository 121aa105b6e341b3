"""intra-therm: SKY130 layout primitives and the front end of a BJT temperature sensor."""
