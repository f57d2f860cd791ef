"""Real-number model helpers"""
