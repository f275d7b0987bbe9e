"""Bench commands of the sign-off configuration (blocks, lane) and their ngspice runner."""
