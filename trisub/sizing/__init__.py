"""Compensation, prediction and sizing"""
