"""Measurements that the benches make on what ngspice wrote."""
