"""whirladc converter model."""
