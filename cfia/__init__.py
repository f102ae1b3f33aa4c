"""CFIA readout amplifier: measurement, tables and model."""
