"""Measurements that PARVIS's command benches make around ngspice."""
