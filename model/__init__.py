"""Model of the converter's errors and noise, fitted to one corner's block runs."""
