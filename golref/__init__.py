"""golref measurement and bench code."""
