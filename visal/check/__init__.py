"""Layout checks of the library"""
