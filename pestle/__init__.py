"""Layout primitives and analysis for pestle-phase."""
