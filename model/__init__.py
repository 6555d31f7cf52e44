"""Curlew-synth model and measurements."""
