"""Timed register-to-register paths of small designs against ngspice."""
