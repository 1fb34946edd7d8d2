"""Mode study of the multi-mode switches."""
