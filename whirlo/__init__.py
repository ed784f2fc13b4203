"""Whirlo: 16 MHz Pierce crystal oscillator for SKY130, with its sizing, benches, layout and checks."""
