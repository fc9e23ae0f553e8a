"""Views written from a cell description"""
