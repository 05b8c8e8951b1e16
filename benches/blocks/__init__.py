"""Block measurements shared by the benches: oscillator, pump and filter, noise."""
