"""Measurements for the sevmir testbenches: raw files, ratio error and settling."""
