"""tilecount measurement code."""
