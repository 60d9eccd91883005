"""OLA Leapfrog measurements and filter model."""
