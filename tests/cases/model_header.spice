* no models are needed by the broken deck
