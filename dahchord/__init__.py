"""dahchord: a CNRZ-5 chord-coded die-to-die slice on ASAP7 (model, measurements, bench commands)."""
