"""ogee-switch: SKY130 power-gating cells."""
