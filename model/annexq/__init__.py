"""annex-quad measurement code and, later, the statistical model."""
