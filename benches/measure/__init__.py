"""Measurements on belpac bench results."""
