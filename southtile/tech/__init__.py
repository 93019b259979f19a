"""SKY130 technology"""
