"""Cell layouts."""
