"""Command and post-processing benches run by the sign-off command."""
