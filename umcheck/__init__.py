"""umcheck: the contract between a SKY130 cell library and the router."""
__version__ = "0.1.0"
