"""Project checks on built layouts."""
