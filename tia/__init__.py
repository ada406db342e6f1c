"""The TIA's design code: its parameter file, sizing, benches and typed-out schematics."""
