"""Grulock lane model: channel, measurements and the statistical eye."""
