"""Testbenches of the central cells: decks, the measurements that read their waveforms, and the capture runs."""
