"""Behavioural model of huncasc: AM-AM, AM-PM, calibration and OFDM replay."""
