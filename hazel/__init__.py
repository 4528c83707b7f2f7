"""hazel-sar support code."""
