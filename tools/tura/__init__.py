"""TURA lane measurement and generator code."""
