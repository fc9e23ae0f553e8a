"""Layout drawn with klayout.db"""
